"""Parameters of the receiver's Verilog-A model from transistor simulations at one corner."""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from misty_lens import bandwidth
from misty_lens.records import RecordError, logged_values, read_columns
from misty_lens.spice import checked_log, run_deck

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("circuits/receiver.spice", "circuits/limiting_amp.spice", "benches/detector.spice")

# Every current is referred to one detector's photocurrent, as in the benches, so Itest and the model's input share
# one scale.
RESPONSIVITY = 80.4e-3
UPPER_DETECTOR_F = 60e-15
REFERENCE_HZ = 20e6
SUPPLY_HZ = 100e6
RIPPLE_V = 20e-3
NOISE_BAND_HZ = (1e6, 1e9)
STEP_A = 0.5e-6
LARGE_INPUT_A = 10e-6
SWEEP_POINTS = 161
INPUT_RESISTANCE = 10.0

# Two real poles can't follow the limiter's roll-off above 1 GHz, which is steeper. A free fit over the whole record
# put them near 320 MHz against the transistors' 889 MHz of bandwidth at tt, so the poles are fitted with the -3 dB
# frequency held at the transistors' own, and only their ratio and the gain are fitted, from the reference down to
# FIT_SPAN_DB below it. The loop pole is the lower -3 dB frequency, which a fit of the low band could not hold when
# the loop peaks.
FIT_SPAN_DB = 10.0
RESIDUAL_SPAN_DB = 20.0
LIMITED_SHARE = 0.95
SWING_TOLERANCE_PCT = 10.0


# Decks

def deck_head(title, header, netlist):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    return "\n".join(lines) + "\n"


def closed_loop_deck(header, netlist, vdd):
    return deck_head("misty-lens characterisation, whole receiver with its loop closed", header, netlist) + f"""
Vsupply VDD 0 DC {vdd} AC 0
Vopt OPT 0 DC 0 AC 1
Itest INN INP DC 0
Xdetectors OPT VDD 0 INP INN detectors
Xreceiver VDD 0 INP INN OUTP OUTN PD SQUELCH LOS receiver
Vpd PD 0 DC 0
Vsquelch SQUELCH 0 DC 0
Cloadp OUTP 0 100f
Cloadn OUTN 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* dark operating point
op
let vin = (v(inp) + v(inn)) / 2
let vocm = (v(outp) + v(outn)) / 2
let idd = -i(vsupply)
let gate_cm = (v(xreceiver.canp) + v(xreceiver.cann)) / 2
let la2_cm = (v(xreceiver.xcore.la2p) + v(xreceiver.xcore.la2n)) / 2
let sense_cm = (v(xreceiver.xcore.sensp) + v(xreceiver.xcore.sensn)) / 2
let can_dark = v(xreceiver.canp) - v(xreceiver.cann)
print vin vocm idd gate_cm la2_cm sense_cm can_dark

* loop state after a step of Itest
alter itest dc = {STEP_A:g}
op
let can_step = v(xreceiver.canp) - v(xreceiver.cann)
print can_step
alter itest dc = 0

* closed-loop transimpedance, per ampere of one detector's photocurrent
ac dec 40 10k 10G
let zt = (v(outp) - v(outn)) / {RESPONSIVITY:g}
let zt_re = real(zt)
let zt_im = imag(zt)
wrdata response.dat zt_re zt_im

* sense point and TIA output at the reference frequency
ac lin 1 {REFERENCE_HZ:g} {REFERENCE_HZ:g}
let sense = (v(xreceiver.xcore.sensp) - v(xreceiver.xcore.sensn)) / {RESPONSIVITY:g}
let tia = (v(xreceiver.tiap) - v(xreceiver.tian)) / {RESPONSIVITY:g}
let rt_re = real(sense)
let rt_im = imag(sense)
let ztia_re = real(tia)
let ztia_im = imag(tia)
print rt_re rt_im ztia_re ztia_im

* transimpedance and supply gain at the ripple frequency, dark
ac lin 1 {SUPPLY_HZ:g} {SUPPLY_HZ:g}
let ripple_zt = (v(outp) - v(outn)) / {RESPONSIVITY:g}
let ripple_zt_re = real(ripple_zt)
let ripple_zt_im = imag(ripple_zt)
print ripple_zt_re ripple_zt_im
alter vopt ac = 0
alter vsupply ac = 1
ac lin 1 {SUPPLY_HZ:g} {SUPPLY_HZ:g}
let supply_re = real(v(outp) - v(outn))
let supply_im = imag(v(outp) - v(outn))
print supply_re supply_im
alter vsupply ac = 0
alter vopt ac = 1

* input noise, read from the integrated plot that the analysis leaves current
noise v(outp, outn) vopt dec 40 {NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g}
let noise_na = inoise_total * {RESPONSIVITY:g} * 1e9
print noise_na
.endc
.end
"""


def open_loop_deck(header, netlist, vdd, gate_cm):
    return deck_head("misty-lens characterisation, receiver with its loop opened", header, netlist) + f"""
Vsupply VDD 0 DC {vdd}
Vopt OPT 0 DC 0
Itest INN INP DC 0
Xdetectors OPT VDD 0 INP INN detectors
Xcore VDD 0 INP INN OUTP OUTN TIAP TIAN TIAP TIAN TCM TCM INTP INTN CANP CANN ICM ICM PD DET DET AVGP AVGN AVGP AVGN SQUELCH LOS receiver_core
Vpd PD 0 DC 0
Vsquelch SQUELCH 0 DC 0
Cloadp OUTP 0 100f
Cloadn OUTN 0 100f

* loop break, the pair's gates held at the dark closed-loop common mode
Rbreakp INTP CANP 1T
Rbreakn INTN CANN 1T
Rholdp CANP HOLD 1
Rholdn CANN HOLD 1
Vhold HOLD 0 DC {gate_cm:.6g}

.control
set num_threads=1

* large positive input
alter itest dc = {LARGE_INPUT_A:g}
op
let sense_high = v(xcore.sensp) - v(xcore.sensn)
let out_high = v(outp) - v(outn)
print sense_high out_high

* large negative input
alter itest dc = {-LARGE_INPUT_A:g}
op
let sense_low = v(xcore.sensp) - v(xcore.sensn)
let out_low = v(outp) - v(outn)
print sense_low out_low
.endc
.end
"""


def block_deck(header, netlist, vdd, la2_cm, sense_cm):
    la_span, driver_span = 2 * (vdd - la2_cm), 2 * (vdd - sense_cm)
    if la_span <= 0 or driver_span <= 0:
        raise RecordError(f"a common mode above VDD (la2 {la2_cm:.4g} V, la3 {sense_cm:.4g} V)")
    la_step, driver_step = 2 * la_span / (SWEEP_POINTS - 1), 2 * driver_span / (SWEEP_POINTS - 1)
    return deck_head("misty-lens characterisation, la3 and the driver on their own", header, netlist) + f"""
Vsupply VDD 0 DC {vdd}

* la3 into the real next stages, driven around la2's output common mode
Vlacm LACM 0 DC {la2_cm:.6g}
Vladiff LADIFF 0 DC 0
Elap LAINP LACM LADIFF 0 0.5
Elan LAINN LACM LADIFF 0 -0.5
Xla VDD 0 LAINP LAINN SENSP SENSN LANBIAS la_stage
Xladriver VDD 0 SENSP SENSN LAOUTP LAOUTN 0 LANBIAS cml_driver
Xlaintegrator VDD 0 SENSP SENSN LACANP LACANN LAICM LAICM LANBIAS PD offset_integrator
Xlabias VDD 0 LANBIAS PD bias
Vpd PD 0 DC 0
Claoutp LAOUTP 0 100f
Claoutn LAOUTN 0 100f

* driver into 100 fF, driven around la3's output common mode
Vdrcm DRCM 0 DC {sense_cm:.6g}
Vdrdiff DRDIFF 0 DC 0
Edrp DRINP DRCM DRDIFF 0 0.5
Edrn DRINN DRCM DRDIFF 0 -0.5
Xdriver VDD 0 DRINP DRINN DROUTP DROUTN 0 DRNBIAS cml_driver
Xdrbias VDD 0 DRNBIAS PD bias
Cdroutp DROUTP 0 100f
Cdroutn DROUTN 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vladiff {-la_span:.9g} {la_span:.9g} {la_step:.9g}
let la3 = v(sensp) - v(sensn)
wrdata la3.dat la3
dc vdrdiff {-driver_span:.9g} {driver_span:.9g} {driver_step:.9g}
let driver = v(droutp) - v(droutn)
wrdata driver.dat driver
.endc
.end
"""


def simulate(folder, name, deck):
    """Write deck as folder/name.spice and run it; the text of its log, name.log."""
    path = Path(folder) / f"{name}.spice"
    path.write_text(deck)
    return run_deck(path, folder)


# Fits

def response_db(frequency, z0_db, first_hz, second_hz, low_hz):
    """Z0 * s/(s + wlf) / ((1 + s/w1)(1 + s/w2)) in dB."""
    return (z0_db + 20 * np.log10(frequency) - 10 * np.log10(frequency ** 2 + low_hz ** 2)
            - 10 * np.log10(1 + (frequency / first_hz) ** 2) - 10 * np.log10(1 + (frequency / second_hz) ** 2))


def span_around_peak(magnitude_db, span_db):
    """Indices of the contiguous run of points within span_db of the peak that holds the peak."""
    peak = int(np.argmax(magnitude_db))
    inside = magnitude_db >= magnitude_db[peak] - span_db
    low = peak
    while low > 0 and inside[low - 1]:
        low -= 1
    high = peak
    while high < len(inside) - 1 and inside[high + 1]:
        high += 1
    return np.arange(low, high + 1)


def poles_for_bandwidth(bandwidth_hz, ratio, low_hz):
    """f1 and f2 = ratio * f1 that put the -3 dB point, against the reference frequency, at bandwidth_hz."""
    def excess(log_first):
        first = 10 ** log_first
        return (response_db(bandwidth_hz, 0.0, first, ratio * first, low_hz)
                - response_db(REFERENCE_HZ, 0.0, first, ratio * first, low_hz) + 3.0)

    centre = math.log10(bandwidth_hz)
    log_first = brentq(excess, centre - 3, centre + 3, xtol=1e-12)
    return 10 ** log_first, ratio * 10 ** log_first


def fit_response(frequency, magnitude):
    """Z0, f1, f2 and flf of a closed-loop magnitude record, and the rms misfit in dB over RESIDUAL_SPAN_DB."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if np.any(magnitude <= 0) or np.any(frequency <= 0):
        raise RecordError("the response holds a magnitude or frequency that is not positive")
    magnitude_db = bandwidth.db(magnitude)
    bandwidth_hz = bandwidth.upper_3db_hz(frequency, magnitude_db, REFERENCE_HZ)
    low_hz = bandwidth.lower_3db_hz(frequency, magnitude_db, REFERENCE_HZ)
    reference_db = bandwidth.at(frequency, magnitude_db, REFERENCE_HZ)

    fallen = np.nonzero((frequency > REFERENCE_HZ) & (magnitude_db < reference_db - FIT_SPAN_DB))[0]
    if len(fallen) == 0:
        raise RecordError(f"the response does not fall {FIT_SPAN_DB:g} dB within the record")
    band = np.nonzero((frequency >= REFERENCE_HZ) & (frequency <= frequency[fallen[0]]))[0]
    if len(band) < 8:
        raise RecordError(f"the record holds {len(band)} points in the roll-off, fewer than 8")

    def misfit(x):
        first, second = poles_for_bandwidth(bandwidth_hz, 10 ** x[1], low_hz)
        return response_db(frequency[band], x[0], first, second, low_hz) - magnitude_db[band]

    # The ratio is searched from several starts, because equal poles are a flat spot of the misfit.
    best = min((least_squares(misfit, [reference_db, start], bounds=([-np.inf, 0.0], [np.inf, 3.0]), x_scale=[1.0, 0.1],
                              xtol=1e-12, ftol=1e-12)
                for start in (0.05, 0.5, 1.5)), key=lambda result: result.cost)
    if not best.success:
        raise RecordError("the response fit did not converge")
    z0_db = best.x[0]
    first, second = poles_for_bandwidth(bandwidth_hz, 10 ** best.x[1], low_hz)

    judged = span_around_peak(magnitude_db, RESIDUAL_SPAN_DB)
    residual = response_db(frequency[judged], z0_db, first, second, low_hz) - magnitude_db[judged]
    return {
        "z0": 10 ** (z0_db / 20),
        "f1": first,
        "f2": second,
        "flf": low_hz,
        "bw_hz": bandwidth_hz,
        "residual_db": float(np.sqrt(np.mean(residual ** 2))),
    }


def limited_swing(high, low):
    """The smaller of a positive and a negative limited level."""
    if not high > 0 > low:
        raise RecordError(f"limited levels {high:.4g} V and {low:.4g} V do not straddle zero")
    return min(high, -low)


def swing_curve(volts, positive, negative, gain, offset):
    shifted = volts - offset
    return np.where(shifted >= 0, positive * np.tanh(gain * shifted / positive), negative * np.tanh(gain * shifted / negative))


def fit_swing(volts, output):
    """Levels, small-signal gain and offset of a DC transfer fitted to vs*tanh(g*v/vs), one vs for each side.

    The swing is the smaller level. The sweep must reach LIMITED_SHARE of each fitted level.
    """
    volts, output = np.asarray(volts, float), np.asarray(output, float)
    if len(volts) < 16:
        raise RecordError(f"a transfer of {len(volts)} points is too short to fit")
    if not output[-1] > 0 > output[0]:
        raise RecordError(f"the transfer runs from {output[0]:.4g} V to {output[-1]:.4g} V, not from negative to positive")
    slope = np.gradient(output, volts)
    centre = int(np.argmax(slope))
    start = [output.max(), -output.min(), slope[centre], volts[centre]]
    result = least_squares(lambda x: swing_curve(volts, *x) - output, start,
                           bounds=([1e-6, 1e-6, 1e-6, volts[0]], [np.inf, np.inf, np.inf, volts[-1]]))
    if not result.success:
        raise RecordError("the tanh fit did not converge")
    positive, negative, gain, offset = result.x
    if output[-1] < LIMITED_SHARE * positive or -output[0] < LIMITED_SHARE * negative:
        raise RecordError(f"the sweep ends at {output[0]:.4g} V and {output[-1]:.4g} V, short of the fitted levels "
                          f"{-negative:.4g} V and {positive:.4g} V")
    return {
        "swing": limited_swing(positive, -negative),
        "positive": positive,
        "negative": negative,
        "gain": gain,
        "offset": offset,
    }


def swing_error_pct(block, receiver):
    return 100 * abs(block - receiver) / abs(receiver)


def worst_error(errors):
    """Name and value of the largest error; refuses a missing or non-numeric one."""
    if not errors or any(not math.isfinite(value) for value in errors.values()):
        raise RecordError("a swing error is missing or not a number")
    name = max(sorted(errors), key=lambda key: errors[key])
    return name, errors[name]


# Records to parameters

CLOSED_LOOP_VALUES = ("vin", "vocm", "idd", "gate_cm", "la2_cm", "sense_cm", "can_dark", "can_step", "rt_re", "rt_im",
                      "ztia_re", "ztia_im", "ripple_zt_re", "ripple_zt_im", "supply_re", "supply_im", "noise_na")
OPEN_LOOP_VALUES = ("sense_high", "sense_low", "out_high", "out_low")


def in_phase_magnitude(real, imaginary, what):
    """Magnitude of a transfer that must be in phase with the input; an inverted one is refused."""
    if real <= 0:
        raise RecordError(f"{what} has a real part of {real:.4g}, so the chain inverts or the record is wrong")
    return math.hypot(real, imaginary)


def parameters_from_records(folder, vdd):
    """Model parameters and comparison figures from the records of the three decks in folder."""
    folder = Path(folder)
    closed = logged_values(checked_log(folder / "closed_loop.log"), CLOSED_LOOP_VALUES)
    opened = logged_values(checked_log(folder / "open_loop.log"), OPEN_LOOP_VALUES)
    checked_log(folder / "blocks.log")

    # closed-loop response
    record = read_columns(folder / "response.dat", ["frequency", "zt_re", "zt_im"])
    frequency = record["frequency"]
    magnitude = np.hypot(record["zt_re"], record["zt_im"])
    fit = fit_response(frequency, magnitude)
    bw_hz = fit["bw_hz"]
    rt = in_phase_magnitude(closed["rt_re"], closed["rt_im"], "the sense point's transimpedance")
    ztia = in_phase_magnitude(closed["ztia_re"], closed["ztia_im"], "the TIA's transimpedance")

    # limiters, block against receiver
    la3 = read_columns(folder / "la3.dat", ["v-sweep", "la3"])
    driver = read_columns(folder / "driver.dat", ["v-sweep", "driver"])
    la3_fit = fit_swing(la3["v-sweep"], la3["la3"])
    driver_fit = fit_swing(driver["v-sweep"], driver["driver"])
    errors = {
        "la3_swing_error_pct": swing_error_pct(la3_fit["swing"], limited_swing(opened["sense_high"], opened["sense_low"])),
        "driver_swing_error_pct": swing_error_pct(driver_fit["swing"], limited_swing(opened["out_high"], opened["out_low"])),
    }
    name, worst = worst_error(errors)
    if worst > SWING_TOLERANCE_PCT:
        raise RecordError(f"{name} is {worst:.3g} %, over {SWING_TOLERANCE_PCT:g} %: the block's swing does not "
                          f"hold in the receiver")

    # input offset, in the loop's own sign
    scale = (closed["can_step"] - closed["can_dark"]) / STEP_A
    if scale == 0:
        raise RecordError("the loop state does not move with Itest, so the loop is not closed")

    # supply, with the upper detector's own path taken out
    omega = 2 * math.pi * SUPPLY_HZ
    ripple_zt = complex(closed["ripple_zt_re"], closed["ripple_zt_im"])
    supply = complex(closed["supply_re"], closed["supply_im"])
    if ripple_zt == 0:
        raise RecordError("the transimpedance at the ripple frequency is zero")
    admittance = supply / ripple_zt - 1j * omega * UPPER_DETECTOR_F / 2

    parameters = {
        "rt": rt,
        "f1": fit["f1"],
        "f2": fit["f2"],
        "flf": fit["flf"],
        "gd": fit["z0"] / rt,
        "ztia": ztia,
        "vs_sat": la3_fit["swing"],
        "vo_sat": driver_fit["swing"],
        "ioff": closed["can_dark"] / scale,
        "inoise": closed["noise_na"] * 1e-9 / math.sqrt(NOISE_BAND_HZ[1] - NOISE_BAND_HZ[0]),
        "gsup": admittance.real,
        "csup": admittance.imag / omega,
        "vdd0": float(vdd),
        "vin": closed["vin"],
        "vocm": closed["vocm"],
        "idd": closed["idd"],
        "rin": INPUT_RESISTANCE,
    }
    figures = {
        "bw_mhz": bw_hz / 1e6,
        "noise_na": closed["noise_na"],
        "ripple_dark_ua": RIPPLE_V * abs(supply) / abs(ripple_zt) * 1e6,
        "fit_residual_db": fit["residual_db"],
        **errors,
    }
    return parameters, figures


def transistor_parameters(folder, header, netlist, vdd):
    """Simulate the receiver and its limiters at one corner in folder; (model parameters, comparison figures)."""
    folder = Path(folder)
    vdd = float(vdd)
    text = simulate(folder, "closed_loop", closed_loop_deck(header, netlist, vdd))
    levels = logged_values(text, ("gate_cm", "la2_cm", "sense_cm"))
    simulate(folder, "open_loop", open_loop_deck(header, netlist, vdd, levels["gate_cm"]))
    simulate(folder, "blocks", block_deck(header, netlist, vdd, levels["la2_cm"], levels["sense_cm"]))
    return parameters_from_records(folder, vdd)

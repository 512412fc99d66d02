* misty-lens loop stability by double injection
.param vdd=1.8

.include ../circuits/receiver.spice
.include ../circuits/tia.spice
.include ../circuits/limiting_amp.spice
.include ../circuits/la_stage.spice
.include ../circuits/cml_driver.spice
.include ../circuits/offset_integrator.spice
.include ../circuits/bias.spice
.include ../circuits/los_detector.spice
.include ../benches/detector.spice

Vsupply VDD 0 DC {vdd}
Vopt OPT 0 DC 0
Xdetectors OPT VDD 0 INP INN detectors
Xcore VDD 0 INP INN OUTP OUTN TIAP TIAN FBP FBN TCMO TCMI INTP INTN CANP CANN ICMO ICMI PD DET DET AVGP AVGN AVGP AVGN SQUELCH LOS receiver_core
Vpd PD 0 DC 0
* squelch off, as in every bench of a specification row
Vsquelch SQUELCH 0 DC 0
Cloadp OUTP 0 100f
Cloadn OUTN 0 100f

* loop breaks
* Loops: 1 TIA differential, 2 TIA common mode, 3 offset loop, 4 integrator common mode. Each is opened by a series
* source from its driving net to its loaded net and a current into the driving net, both zero at DC, so the
* operating point is the closed loop. A differential loop takes half of each injection on either line, in antiphase.
Vbreakp1 FBP TIAP DC 0 AC 0
Vbreakn1 TIAN FBN DC 0 AC 0
Ibreakp1 0 TIAP DC 0 AC 0
Ibreakn1 TIAN 0 DC 0 AC 0
Vbreakp2 TCMI TCMO DC 0 AC 0
Ibreakp2 0 TCMO DC 0 AC 0
Vbreakp3 CANP INTP DC 0 AC 0
Vbreakn3 INTN CANN DC 0 AC 0
Ibreakp3 0 INTP DC 0 AC 0
Ibreakn3 INTN 0 DC 0 AC 0
Vbreakp4 ICMI ICMO DC 0 AC 0
Ibreakp4 0 ICMO DC 0 AC 0

* offset loop hold
* The TIA loops are measured with 1 kF on the pair's gates. The offset loop, three decades slower, would otherwise
* null their return ratio below about 10 MHz and hide the low-frequency value that the sign check reads. With the
* integrator's OTA at a gain of 400, 1 F still left 11 to 14 deg at 1 Hz, too close to the check's 15 deg.
Choldp CANP 0 1e-18
Choldn CANN 0 1e-18

.control
* Return ratio after Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability", IEEE Circuits
* and Devices Magazine, 2001: T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(drive) / v(load) from the voltage
* injection and Ti = i(drive) / i(load) from the current injection.
set pm1 = 1000
set pm2 = 1000
set pm3 = 1000
set pm4 = 1000
set fc3 = 0

foreach light 0 99.5u
  alter vopt dc = $light
  foreach lp 1 2 3 4
    if ($lp = 1) | ($lp = 3)
      set share = 0.5
    else
      set share = 1
    end
    if $lp <= 2
      alter choldp 1e3
      alter choldn 1e3
    else
      alter choldp 1e-18
      alter choldn 1e-18
    end

    * voltage injection
    alter vbreakp$lp acmag = $share
    if $share = 0.5
      alter vbreakn$lp acmag = $share
    end
    ac dec 20 1 100G
    if $lp = 1
      let tv = -(v(tiap) - v(tian)) / (v(fbp) - v(fbn))
    end
    if $lp = 2
      let tv = -v(tcmo) / v(tcmi)
    end
    if $lp = 3
      let tv = -(v(intp) - v(intn)) / (v(canp) - v(cann))
    end
    if $lp = 4
      let tv = -v(icmo) / v(icmi)
    end
    set voltage_plot = $curplot
    alter vbreakp$lp acmag = 0
    if $share = 0.5
      alter vbreakn$lp acmag = 0
    end

    * current injection
    * iy is the part of the unit injection that flows on through the series source into the loaded net
    alter ibreakp$lp acmag = $share
    if $share = 0.5
      alter ibreakn$lp acmag = $share
    end
    ac dec 20 1 100G
    if $share = 0.5
      let iy = -i(vbreakp$lp) - i(vbreakn$lp)
    else
      let iy = -i(vbreakp$lp)
    end
    alter ibreakp$lp acmag = 0
    if $share = 0.5
      alter ibreakn$lp acmag = 0
    end

    * return ratio and margin
    * A loop whose return ratio at 1 Hz is not a real number above 1 keeps a margin of 0, so a loop of the wrong
    * sign (T near -A) fails instead of wrapping to a large margin. Every crossing of |T| = 1 counts.
    let ti = (1 - iy) / iy
    let tv = {$voltage_plot}.tv
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tmag = mag(t)
    let tphase = cph(t) * 180 / pi
    let npoints = length(tmag)
    let pm = 0
    let fc = 0
    if (real(t[0]) > 1) & (abs(tphase[0]) < 15)
      let pm = 1000
      let k = 1
      while k < npoints
        if (tmag[k-1] - 1) * (tmag[k] - 1) <= 0
          let m0 = log10(tmag[k-1])
          let m1 = log10(tmag[k])
          let part = m0 / (m0 - m1)
          let phase = tphase[k-1] + part * (tphase[k] - tphase[k-1])
          if fc = 0
            let f0 = log10(real(frequency[k-1]))
            let f1 = log10(real(frequency[k]))
            let fc = 10^(f0 + part * (f1 - f0))
          end
          * cph can slip a whole turn across a sharp resonance, so the margin is folded into (-180, 180] deg
          let margin = 180 + phase
          let margin = margin - 360 * ceil((margin - 180) / 360)
          if margin < pm
            let pm = margin
          end
        end
        let k = k + 1
      end
      if pm = 1000
        let pm = 0
      end
    end
    echo "loop $lp, light $light W: margin $&pm deg at $&fc Hz"

    * worse of dark and lit
    if ($lp = 1) & (pm < $pm1)
      set pm1 = "$&pm"
    end
    if ($lp = 2) & (pm < $pm2)
      set pm2 = "$&pm"
    end
    if ($lp = 3) & (pm < $pm3)
      set pm3 = "$&pm"
    end
    if ($lp = 4) & (pm < $pm4)
      set pm4 = "$&pm"
    end
    if ($lp = 3) & ($light = 0)
      set fc3 = "$&fc"
    end
  end
end

* figures, with the offset loop's crossover taken in the dark
let loop_pm = $pm3
if $pm4 < $pm3
  let loop_pm = $pm4
end
let loop_fc_mhz = $fc3 / 1e6
echo "tia_pm_deg = $pm1"
echo "tia_cm_pm_deg = $pm2"
echo "offset_loop_pm_deg = $pm3"
echo "integrator_cm_pm_deg = $pm4"
echo "loop_pm_deg = $&loop_pm"
echo "loop_fc_mhz = $&loop_fc_mhz"
.endc

* Integrator op-amp loop gain in both bank settings

* The loop is broken between the op-amp output (vamp) and the feedback node (vint) of
* the integrator with Tian's probe, a zero-volt source in series and a zero-ampere current
* source into vint, so the operating point stays that of the closed loop. An integrator has no
* DC operating point of its own, so a bench servo moves vdet (by 50 mV at most) until vint rests
* at 0.6 V. The servo's loop crosses over below a millihertz and stays out of the sweep.
* idd_ua is the supply current of the fast-mode copy at that point, ibias included. Each copy
* takes its bias current at ibiasf, ibiass or ibiasr from the deck that includes this file.

* supply each copy apart
Vddfast vddfast 0 {vdd}
Vddslow vddslow 0 {vdd}
Vddreset vddreset 0 {vdd}

* set references and control levels
Vrepsource repsource 0 0.3
Vtarget target 0 0.6
Vhigh high 0 {vdd}
Vlow low 0 0
Rrunhigh high runhigh 1k
Rmodehigh high modehigh 1k
Rrunlow low runlow 1k
Rmodelow low modelow 1k

* fast bank, run high
Xfast vdetf vrepf sumf vampf vintf runhigh modehigh ibiasf vddfast 0 integrator
Rrepf repsource vrepf 10k
Crepf vrepf 0 1p
Bdetf detsourcef 0 v=v(repsource) + 0.05 * tanh(v(servof) / 0.05)
Rdetf detsourcef vdetf 10k
Cdetf vdetf 0 1p
Gservof 0 servof vintf target 1m
Rservof servof 0 1k
Cservof servof 0 1k
Cmirrorf sumf 0 50f
Vprobef vampf vintf dc 0 ac 1
Iprobef 0 vintf dc 0 ac 0
Cpwmf vintf 0 100f
Cwire_vintf vintf 0 10f

* slow bank, run high
Xslow vdets vreps sums vamps vints runhigh modelow ibiass vddslow 0 integrator
Rreps repsource vreps 10k
Creps vreps 0 1p
Bdets detsources 0 v=v(repsource) + 0.05 * tanh(v(servos) / 0.05)
Rdets detsources vdets 10k
Cdets vdets 0 1p
Gservos 0 servos vints target 1m
Rservos servos 0 1k
Cservos servos 0 1k
Cmirrors sums 0 50f
Vprobes vamps vints dc 0 ac 1
Iprobes 0 vints dc 0 ac 0
Cpwms vints 0 100f
Cwire_vints vints 0 10f

* whole cell in reset
Xreset vdetr vrepr sumr vintr vintr runlow modehigh ibiasr vddreset 0 integrator
Rrepr repsource vrepr 10k
Crepr vrepr 0 1p
Rdetr repsource vdetr 10k
Cdetr vdetr 0 1p
Cmirrorr sumr 0 50f
Cpwmr vintr 0 100f
Cwire_vintr vintr 0 10f

.control
set num_threads=1
save vintf vints vampf sumf vrepf vintr vrepr i(vddfast) i(vprobef) i(vprobes)

* find the operating point
op
let idd_ua = -i(vddfast) * 1e6
let reset_offset_mv = (v(vintr) - v(vrepr)) * 1e3
let settled = abs(v(vintf) - 0.6) lt 0.01 and abs(v(vints) - 0.6) lt 0.01

* inject voltage, then current
ac dec 20 10 2g
let vxf1 = v(vintf)
let ixf1 = i(vprobef)
let vxs1 = v(vints)
let ixs1 = i(vprobes)

* take the open-loop gain at 10 Hz and its product with frequency at 1 MHz (point 100)
let gain = abs(v(vampf) / (v(vrepf) - v(sumf)))
let dc_gain_db = 20 * log10(gain[0])
let gbw_mhz = gain[100] * real(frequency[100]) / 1e6
alter @vprobef[acmag] = 0
alter @vprobes[acmag] = 0
alter @iprobef[acmag] = 1
alter @iprobes[acmag] = 1
ac dec 20 10 2g

* combine both runs into Tian's loop gain, T = K / (1 - K)
let kf = 2 * (ac1.ixf1 * v(vintf) - ac1.vxf1 * i(vprobef)) - ac1.vxf1 - i(vprobef)
let ks = 2 * (ac1.ixs1 * v(vints) - ac1.vxs1 * i(vprobes)) - ac1.vxs1 - i(vprobes)
let tf = kf / (1 - kf)
let ts = ks / (1 - ks)
let magf = abs(tf)
let mags = abs(ts)
let phf = cph(tf) * 180 / pi
let phs = cph(ts) * 180 / pi
let freq = real(frequency)
wrdata loopgain.txt magf phf mags phs

* find the highest unity crossing of each loop
* The loop gain also falls below unity near DC, where the bank is open, so the search runs
* down from the top of the sweep.
let n = length(freq)
let k = n - 1
let ugf_fast_mhz = -1
let pm_fast_deg = -1
while k > 0
  if magf[k - 1] ge 1
    let a = log10(magf[k - 1]) / (log10(magf[k - 1]) - log10(magf[k]))
    let ugf_fast_mhz = 10 ^ (log10(freq[k - 1]) + a * (log10(freq[k]) - log10(freq[k - 1]))) / 1e6
    let pm_fast_deg = 180 + phf[k - 1] + a * (phf[k] - phf[k - 1])
    break
  end
  let k = k - 1
end
let k = n - 1
let ugf_slow_mhz = -1
let pm_slow_deg = -1
while k > 0
  if mags[k - 1] ge 1
    let a = log10(mags[k - 1]) / (log10(mags[k - 1]) - log10(mags[k]))
    let ugf_slow_mhz = 10 ^ (log10(freq[k - 1]) + a * (log10(freq[k]) - log10(freq[k - 1]))) / 1e6
    let pm_slow_deg = 180 + phs[k - 1] + a * (phs[k] - phs[k - 1])
    break
  end
  let k = k - 1
end

* print only figures whose operating point and crossings were found
if op1.settled and ugf_fast_mhz gt 0 and ugf_slow_mhz gt 0
  echo "pm_fast_deg = $&pm_fast_deg"
  echo "pm_slow_deg = $&pm_slow_deg"
  echo "ugf_fast_mhz = $&ugf_fast_mhz"
  echo "ugf_slow_mhz = $&ugf_slow_mhz"
  echo "dc_gain_db = $&ac1.dc_gain_db"
  echo "gbw_mhz = $&ac1.gbw_mhz"
else
  echo "opamp: vint missed its 0.6 V operating point or a loop gain never crossed unity"
end
echo "idd_ua = $&op1.idd_ua"
echo "reset_offset_mv = $&op1.reset_offset_mv"
.endc

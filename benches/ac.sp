Integrator differential current gain
* =============================================================================
* ac.sp  Unity-gain frequency and DC gain of the integrator
* =============================================================================
.param long = 0
.csparam long = {long}
.param ib = 40n

* -----------------------------------------------------------------------------
* Bench
* -----------------------------------------------------------------------------
VDD  vdd  0 {vdd}
VEN  en   0 {vdd}
IB   0 ibias {ib}
IINP 0 inp   dc {ib} ac 0.5
IINN 0 inn   dc {ib} ac -0.5
VOP  outp omp 0
VON  outn omn 0
VMP  omp  0 {vdd/2}
VMN  omn  0 {vdd/2}
XDUT vdd 0 en ibias inp inn outp outn integrator

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------
* The AC input is 1 split as +1/2 and -1/2, so the ratio is the output
* difference itself.
.control
if long
  ac dec 100 0.1 10meg
else
  ac dec 20 1 10meg
end
let ratio = i(vop) - i(von)
let magnitude = abs(ratio)
let level_db = db(ratio)
meas ac dc_gain_db find level_db at=1
meas ac crossing when magnitude=1 fall=1
let unity_gain_khz = crossing / 1000
echo "unity_gain_khz = $&unity_gain_khz"
* The response is kept for the datasheet's plots.
let phase_deg = 180 / pi * cph(ratio)
set wr_singlescale
set wr_vecnames
wrdata ac.txt magnitude phase_deg
.endc
.end

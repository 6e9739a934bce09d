Integrator settling after enable and after a differential step
* =============================================================================
* enable.sp  Output settling after EN rises, then after a step
* =============================================================================
.param long = 0
.csparam long = {long}
.param ib = 40n
.param step = {ib/20}
.param t_enable = 20u
.param t_rise = 100n
.param t_step = 2.5m
* Gear steps are used, since trapezoidal steps ring on the start latch's
* nodes and leave a 2 % jitter on the output currents.
.options reltol=1e-4 method=gear

* -----------------------------------------------------------------------------
* Bench
* -----------------------------------------------------------------------------
* The input currents switch on with EN, at zero differential input. After the
* outputs have settled the inputs step apart by Ib/10, split as +Ib/20 and
* -Ib/20. VIP and VIN carry the input currents, so settle.py times both
* events from the waveform.
VDD  vdd  0 {vdd}
VEN  en   0 pwl(0 0 {t_enable} 0 {t_enable + t_rise} {vdd})
IB   0 ibias {ib}
IINP 0 sinp pwl(0 0 {t_enable} 0 {t_enable + t_rise} {ib} {t_step} {ib} {t_step + t_rise} {ib + step})
IINN 0 sinn pwl(0 0 {t_enable} 0 {t_enable + t_rise} {ib} {t_step} {ib} {t_step + t_rise} {ib - step})
VIP  sinp inp 0
VIN  sinn inn 0
VOP  outp omp 0
VON  outn omn 0
VMP  omp  0 {vdd/2}
VMN  omn  0 {vdd/2}
XDUT vdd 0 en ibias inp inn outp outn integrator

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------
* The step waits 2.5 ms, so a start-up far slower than the 50 us row still
* gives a figure instead of a failed run. The run ends 1.5 ms after the step,
* past ten differential time constants, so the last tenth of each stretch
* gives its final value.
.control
if long
  tran 0.05u 4m 0 0.05u
else
  tran 0.5u 4m 0 0.5u
end
set wr_singlescale
set wr_vecnames
wrdata enable.txt v(en) i(vip) i(vin) i(vop) i(von)
.endc
.end

Integrator harmonic distortion at 1 kHz
* =============================================================================
* distortion.sp  Output waveform and THD of the integrator at 1 kHz
* =============================================================================
.param long = 0
.csparam long = {long}
.param ib = 40n
.param swing = {ib/4}
.options reltol=1e-4

* -----------------------------------------------------------------------------
* Bench
* -----------------------------------------------------------------------------
* The differential input amplitude is Ib/2, split as +Ib/4 and -Ib/4. EN rises
* at 10 us, so the block starts through its own start sequence, as the supply
* bench explains.
VDD  vdd  0 {vdd}
VEN  en   0 pwl(0 0 10u 0 11u {vdd})
IB   0 ibias {ib}
IINP 0 inp   sin({ib} {swing} 1k)
IINN 0 inn   sin({ib} {-swing} 1k)
VOP  outp omp 0
VON  outn omn 0
VMP  omp  0 {vdd/2}
VMN  omn  0 {vdd/2}
XDUT vdd 0 en ibias inp inn outp outn integrator

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------
* fft.py takes thd_db from the last two periods of distortion.txt. The
* fourier figure is a check and covers the last period alone.
.control
if long
  tran 0.25u 10m 0 0.5u
else
  tran 0.5u 4m 0 1u
end
let output = i(vop) - i(von)
set wr_singlescale
set wr_vecnames
wrdata distortion.txt output
linearize output
* The first fourier of a run leaves its THD, in percent, in vector thd11.
fourier 1k output
let fourier_thd_db = 20 * log10(thd11 / 100)
echo "fourier_thd_db = $&fourier_thd_db"
.endc
.end

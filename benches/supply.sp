Integrator supply current, enabled and disabled
* =============================================================================
* supply.sp  VDD current of the integrator at zero differential input, once started
* =============================================================================
.param long = 0
.csparam long = {long}
.param ib = 40n

* -----------------------------------------------------------------------------
* Bench
* -----------------------------------------------------------------------------
* EN rises at 10 us, so the block starts through its own start sequence.
VDD  vdd  0 {vdd}
VEN  en   0 pwl(0 0 10u 0 11u {vdd})
IB   0 ibias {ib}
IINP 0 inp   {ib}
IINN 0 inn   {ib}
VOP  outp omp 0
VON  outn omn 0
VMP  omp  0 {vdd/2}
VMN  omn  0 {vdd/2}
XDUT vdd 0 en ibias inp inn outp outn integrator

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------
* The bench sources feed IBIAS and the inputs from ground, so the VDD source
* carries the block's own current alone.
* Enabled, a die rests where its start sequence brings it: the current is
* the mean over 1.5 to 2 ms, after the slowest enable settling of 40
* mismatch samples (0.5 ms). An operating point with EN high from the
* outset is not unique on every mismatched die: on the extracted block's
* sample 22 at tt, ngspice's transient fallback found 0.184 uA and gmin
* stepping 2.77 uA, where the die started by EN draws 0.874 uA.
* Disabled, the operating point at EN's value at t = 0, low, is unique.
.control
tran 1u 2m
meas tran supply_mean avg i(vdd) from=1.5m to=2m
let current_ua = -supply_mean * 1e6
echo "current_ua = $&current_ua"
op
let current_off_ua = -i(vdd) * 1e6
echo "current_off_ua = $&current_off_ua"
.endc
.end

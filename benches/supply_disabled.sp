Integrator supply current with EN low and the inputs flowing
* =============================================================================
* supply_disabled.sp  VDD current of the integrator while disabled
* =============================================================================
.param long = 0
.csparam long = {long}
.param ib = 40n

* -----------------------------------------------------------------------------
* Bench
* -----------------------------------------------------------------------------
* IBIAS and both inputs carry Ib, as a duty-cycled readout leaves them while
* the block is off. The bench sources feed them from ground, so the VDD source
* carries the block's own current alone.
VDD  vdd  0 {vdd}
VEN  en   0 0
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
.control
op
let current_na = -i(vdd) * 1e9
echo "current_na = $&current_na"
let held_inp_v = v(inp)
let held_inn_v = v(inn)
echo "held_inp_v = $&held_inp_v"
echo "held_inn_v = $&held_inn_v"
.endc
.end

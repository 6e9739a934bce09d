Integrator output offset at zero differential input
* =============================================================================
* offset.sp  Output offset current in percent of Ib, once started
* =============================================================================
.param long = 0
.param ib = 40n
.param step = 0.02

* -----------------------------------------------------------------------------
* Bench
* -----------------------------------------------------------------------------
* EN rises at 10 us. At 2 ms the differential input steps by step times Ib,
* split equally between INP and INN.
VDD  vdd  0 {vdd}
VEN  en   0 pwl(0 0 10u 0 11u {vdd})
IB   0 ibias {ib}
IINP 0 inp   pwl(0 {ib} 2m {ib} 2.01m {ib * (1 + step / 2)})
IINN 0 inn   pwl(0 {ib} 2m {ib} 2.01m {ib * (1 - step / 2)})
VOP  outp omp 0
VON  outn omn 0
VMP  omp  0 {vdd/2}
VMN  omn  0 {vdd/2}
XDUT vdd 0 en ibias inp inn outp outn integrator

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------
* A die rests where its start sequence brings it, so each figure is a mean
* over the last 0.5 ms before the step and before the end, as the supply
* bench explains. The input-referred offset is the output offset over the
* sample's own DC gain, the output's change over the input's step.
.csparam ib = {ib}
.csparam step = {step}
.control
tran 1u 4m
let output = i(vop) - i(von)
meas tran rest avg output from=1.5m to=2m
meas tran stepped avg output from=3.5m to=4m
let output_offset_pct = rest / ib * 100
echo "output_offset_pct = $&output_offset_pct"
let dc_gain = abs((stepped - rest) / (step * ib))
let input_offset_pct = output_offset_pct / dc_gain
echo "input_offset_pct = $&input_offset_pct"
.endc
.end

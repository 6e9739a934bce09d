Integrator output offset at zero differential input
* =============================================================================
* offset.sp  Output offset current in percent of Ib
* =============================================================================
.param long = 0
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
.csparam ib = {ib}
* The input-referred offset is the output offset over the sample's own gain
* at 1 Hz, the DC gain of the ac bench.
.control
op
let output_offset_pct = (i(vop) - i(von)) / ib * 100
echo "output_offset_pct = $&output_offset_pct"
set offset = "$&output_offset_pct"
ac lin 1 1 1
let dc_gain = abs(i(vop) - i(von))
let input_offset_pct = $offset / dc_gain
echo "input_offset_pct = $&input_offset_pct"
.endc
.end

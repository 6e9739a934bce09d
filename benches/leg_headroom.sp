Translinear leg headroom with a cascoded PMOS source
* =============================================================================
* leg_headroom.sp  Headroom of one cascoded translinear leg
* =============================================================================

* The runner supplies the kit's models from $PDK_ROOT, the temperature and
* {vdd} of a corner, as for every bench. Run it with
* python -m cerloom.spice benches/leg_headroom.sp --corner ss (or tt).

* Bin by finger width, as the kit's ngbehavior=hsa would. Without it a W=4
* nf=4 PMOS takes the 3 to 5 um bin instead of the 1 to 3 um one.
.options wnflag=1

.param quiescent = 40n
.param multiple  = 1
.csparam quiescent = {quiescent}
.csparam supply    = {vdd}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
VDD   vdd  0 {vdd}
VLIFT lift 0 0.15

* -----------------------------------------------------------------------------
* Replica bias
* -----------------------------------------------------------------------------
* Low-voltage cascode. The source gate is taken below the replica cascode, and
* the cascode gate comes from one diode-connected finger of the source device.
* Both sinks are ideal, so at low supply the gates are free to go below VSS.
IREF  bias_source  0 {multiple*quiescent}
XRS   replica      bias_source  vdd     vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=4
XRC   bias_source  bias_cascode replica vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=4

IBIAS bias_cascode 0 {multiple*quiescent}
XPB   bias_cascode bias_cascode vdd     vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1

* -----------------------------------------------------------------------------
* Leg
* -----------------------------------------------------------------------------
XPS    tap   bias_source  vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=4  L=2 nf=4
XPC    top   bias_cascode tap  vdd sky130_fd_pr__pfet_01v8_lvt W=4  L=1 nf=4
VSENSE top   drain 0
XMN    drain drain        lift 0   sky130_fd_pr__nfet_01v8_lvt W=30 L=1 nf=4

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
* The loop variable must not be named scale, because ngspice applies a
* variable of that name to W and L when it picks a model bin.
.control
set num_threads = 1
let supply_mv  = supply * 1000
let thermal_mv = 1000 * 8.617333e-5 * ($temp + 273.15)
echo "temperature_c = $temp"
echo "supply_mv = $&supply_mv"
echo "thermal_mv = $&thermal_mv"

* operating points
foreach factor 1 2 4 8 18 35
  alterparam multiple=$factor
  reset
  op
  let target_na       = $factor * quiescent * 1e9
  let drain_na        = i(vsense) * 1e9
  let ratio           = drain_na / target_na
  let vgs_mv          = (v(drain) - v(lift)) * 1000
  let source_vsd_mv   = (v(vdd) - v(tap)) * 1000
  let cascode_vsd_mv  = (v(tap) - v(top)) * 1000
  let source_gate_mv  = v(bias_source) * 1000
  let cascode_gate_mv = v(bias_cascode) * 1000
  echo
  echo "target_na_$factor = $&target_na"
  echo "drain_na_$factor = $&drain_na"
  echo "ratio_$factor = $&ratio"
  echo "vgs_mv_$factor = $&vgs_mv"
  echo "source_vsd_mv_$factor = $&source_vsd_mv"
  echo "cascode_vsd_mv_$factor = $&cascode_vsd_mv"
  echo "source_gate_mv_$factor = $&source_gate_mv"
  echo "cascode_gate_mv_$factor = $&cascode_gate_mv"
end

* smallest supply within 1 % of target
foreach factor 18 35
  alterparam multiple=$factor
  reset
  dc VDD 0.6 1.0 0.005
  let ratio   = i(vsense) / ($factor * quiescent)
  let found   = 0
  let index   = 0
  let minimum = 0
  while index < length(ratio)
    if abs(ratio[index] - 1) <= 0.01
      let minimum = v(vdd)[index] * 1000
      let found = 1
      break
    end
    let index = index + 1
  end
  echo
  echo "vdd_min_found_$factor = $&found"
  if found
    echo "vdd_min_mv_$factor = $&minimum"
  end
end
.endc

.end

Integrator drain headroom at a static crest
* =============================================================================
* headroom.sp  Least saturation margin of the integrator at a static crest
* =============================================================================
.param long = 0
.csparam long = {long}
.param ib = 40n
.csparam ib = {ib}

* -----------------------------------------------------------------------------
* Bench
* -----------------------------------------------------------------------------
* VX sets the differential input in volts per microampere, split equally
* between INP and INN, so a sweep reaches the crest from rest on one branch.
VDD  vdd  0 {vdd}
VEN  en   0 {vdd}
IB   0 ibias {ib}
VX   x    0 0
BINP 0 inp   I = {ib} + v(x) * 1e-6
BINN 0 inn   I = {ib} - v(x) * 1e-6
VOP  outp omp 0
VON  outn omn 0
VMP  omp  0 {vdd/2}
VMN  omn  0 {vdd/2}
BUT  ut   0 V = 8.617333e-5 * (temper + 273.15)
XDUT vdd 0 en ibias inp inn outp outn integrator

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------
* Each device below must stay saturated: the loops, mirrors, sinks and the
* VREF follower. Its margin is |V_DS| less 4 U_T at a static differential
* input of +Ib/2 and of -Ib/2, each split as +-Ib/4. The bias diodes and the
* level-shift diodes F1 and F2 are left out, since a diode is saturated by
* its own connection.
* The long form prints every device's margin.
.control
let least = 1e9
set least_device = none
foreach sign 1 -1
  let stop = $sign * ib / 4 * 1e6
  let step = stop / 40
  dc VX 0 $&stop $&step
  let last = length(v(x)) - 1
  let ut = v(ut)[last]
    let vds_m3 = v(inn)[last] - v(xdut.vref)[last]
    let vds_m2 = v(xdut.d2)[last] - v(xdut.b)[last]
    let vds_m4 = v(xdut.d4)[last] - v(xdut.b)[last]
    let vds_m1 = v(xdut.d1)[last] - v(xdut.vref)[last]
    let vds_ms = v(xdut.b)[last]
    let vds_p4 = v(vdd)[last] - v(xdut.d4)[last]
    let vds_p2 = v(vdd)[last] - v(xdut.d2)[last]
    let vds_n2 = v(xdut.g2)[last]
    let vds_p2c = v(vdd)[last] - v(xdut.a)[last]
    let vds_p1 = v(vdd)[last] - v(xdut.d1)[last]
    let vds_n1 = v(xdut.g1)[last]
    let vds_p1o = v(vdd)[last] - v(outn)[last]
    let vds_p1x = v(vdd)[last] - v(xdut.xd)[last]
    let vds_mxd = v(xdut.xd)[last] - v(xdut.vref)[last]
    let vds_mxsp = v(xdut.ap)[last] - v(xdut.vref)[last]
    let vds_nk = v(xdut.a)[last]
    let vds_m3p = v(inp)[last] - v(xdut.vref)[last]
    let vds_m2p = v(xdut.d2p)[last] - v(xdut.bp)[last]
    let vds_m4p = v(xdut.d4p)[last] - v(xdut.bp)[last]
    let vds_m1p = v(xdut.d1p)[last] - v(xdut.vref)[last]
    let vds_msp = v(xdut.bp)[last]
    let vds_p4p = v(vdd)[last] - v(xdut.d4p)[last]
    let vds_p2p = v(vdd)[last] - v(xdut.d2p)[last]
    let vds_n2p = v(xdut.g2p)[last]
    let vds_p2cp = v(vdd)[last] - v(xdut.ap)[last]
    let vds_p1p = v(vdd)[last] - v(xdut.d1p)[last]
    let vds_n1p = v(xdut.g1p)[last]
    let vds_p1op = v(vdd)[last] - v(outp)[last]
    let vds_p1xp = v(vdd)[last] - v(xdut.xdp)[last]
    let vds_mxdp = v(xdut.xdp)[last] - v(xdut.vref)[last]
    let vds_mxs = v(xdut.a)[last] - v(xdut.vref)[last]
    let vds_nkp = v(xdut.ap)[last]
    let vds_mnp = v(xdut.pb)[last]
    let vds_pd = v(vdd)[last] - v(xdut.vg)[last]
    let vds_pf = v(vdd)[last] - v(xdut.df)[last]
    let vds_mf = v(xdut.df)[last] - v(xdut.vref)[last]
    let vds_mfs = v(xdut.vref)[last]
  foreach device m3 m2 m4 m1 ms p4 p2 n2 p2c p1 n1 p1o p1x mxd mxsp nk m3p m2p m4p m1p msp p4p p2p n2p p2cp p1p n1p p1op p1xp mxdp mxs nkp mnp pd pf mf mfs
    let margin = (vds_{$device} - 4 * ut) * 1000
    if long
      echo "margin of $device at sign $sign: $&margin mV"
    end
    if margin < least
      let least = margin
      set least_device = "$device at sign $sign"
    end
  end
end
let margin_mv = least
echo "margin_mv = $&margin_mv"
echo "least margin: $least_device"
.endc
.end

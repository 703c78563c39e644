* ONE SIDE OF GM_CORE AT P = 15
.param ib = 24u
.param isteer = {0.85 * ib}

.subckt tiles17 d g s w=1 l=1
x1 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1
x2 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1
x3 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1
x4 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1
x5 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1
x6 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1
x7 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1
x8 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1
x9 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1
x10 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1
x11 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1
x12 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1
x13 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1
x14 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1
x15 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1
x16 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1
x17 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf=1
.ends

* INPUT DEVICE AT INPUT COMMON MODE +100 MV
vinhi gin 0 0.9
vdinhi din 0 0.8
iinhi sin 0 {ib}
xin din gin sin tiles17 w=1.9 l=0.5

* INPUT DEVICE AT INPUT COMMON MODE -100 MV
vinlo gil 0 0.7
vdinlo dil 0 0.8
iinlo sil 0 {ib}
xil dil gil sil tiles17 w=1.9 l=0.5

* TILE SWITCHES, ALL 17 ON
vswsrc ssw 0 0.4
isw 0 dsw {ib}
xsw dsw vdd ssw tiles17 w=0.42 l=0.15
vdd vdd 0 1.4

* SHARED STEERING DEVICE, 4 X 5/0.15
* Each E source moves its gate until the device sinks the forced current at the drain set by its
* reference source, so a drain can be stepped without a bias search.
vstsrc sst 0 0.5
vstdrn rst 0 0.8
ist 0 dst {isteer}
est gst 0 dst rst 1000
xst1 dst gst sst 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1
xst2 dst gst sst 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1
xst3 dst gst sst 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1
xst4 dst gst sst 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1

* OUTPUT CASCODE, 2 X 4/0.5
vcasrc sca 0 0.6
vcadrn rca 0 0.9
ica 0 dca {isteer}
eca gca 0 dca rca 1000
xca1 dca gca sca 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
xca2 dca gca sca 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1

* TAIL, 17 X 2.8/4
vtldrn rtl 0 0.4
itl 0 dtl {ib}
etl gtl 0 dtl rtl 1000
xtl dtl gtl 0 tiles17 w=2.8 l=4

.control
set margin = 0.05

foreach vcm 0.75 0.80 0.85
  let vout = $vcm - 0.05
  set vout = $&vout
  alter vinhi dc = $vcm + 0.1
  alter vinlo dc = $vcm - 0.1
  alter vdinhi dc = $vcm
  alter vdinlo dc = $vcm
  op

  * input device, first at a safe drain, then at vdsat plus margin
  let vd1 = v(sin) + @m.xin.x1.msky130_fd_pr__nfet_01v8_lvt[vdsat] + $margin
  alter vdinhi dc = $&vd1
  op
  let vgs_hi = $vcm + 0.1 - v(sin)
  let vgs_lo = $vcm - 0.1 - v(sil)
  set vs_hi = $&v(sin)
  set vs_lo = $&v(sil)
  set vgs_hi = $&vgs_hi
  set vgs_lo = $&vgs_lo
  set vdsat_in = $&@m.xin.x1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  set gds_in_min = $&@m.xin.x1.msky130_fd_pr__nfet_01v8_lvt[gds]
  set vdsat_tail = $&@m.xtl.x1.msky130_fd_pr__nfet_01v8_lvt[vdsat]

  * tile switch above the input drain
  alter vswsrc dc = $vs_hi + $vdsat_in + $margin
  op
  let vds_sw = v(dsw) - v(ssw)
  set vds_sw = $&vds_sw
  set node_common = $&v(dsw)

  * steering device on the common node
  alter vstsrc dc = $node_common
  alter vstdrn dc = $node_common + 0.4
  op
  set vdsat_st = $&@m.xst1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  alter vstdrn dc = $node_common + $vdsat_st + 0.3
  op
  set gds_st_sat = $&@m.xst1.msky130_fd_pr__nfet_01v8_lvt[gds]
  alter vstdrn dc = $node_common + $vdsat_st + $margin
  op
  set gds_st_min = $&@m.xst1.msky130_fd_pr__nfet_01v8_lvt[gds]
  set node_cas = $&v(dst)

  * cascode up to the output
  alter vcasrc dc = $node_cas
  alter vcadrn dc = $node_cas + 0.4
  op
  set vdsat_cas = $&@m.xca1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  alter vcadrn dc = $node_cas + $vdsat_cas + 0.3
  op
  set gds_cas_sat = $&@m.xca1.msky130_fd_pr__nfet_01v8_lvt[gds]
  alter vcadrn dc = $node_cas + $vdsat_cas + $margin
  op
  set gds_cas_min = $&@m.xca1.msky130_fd_pr__nfet_01v8_lvt[gds]
  set vout_min = $&v(dca)

  * input device 0.25 V above its least drain
  alter vdinhi dc = $vs_hi + $vdsat_in + 0.3
  op
  set gds_in_sat = $&@m.xin.x1.msky130_fd_pr__nfet_01v8_lvt[gds]

  * figures in mV
  let tag = $vcm * 100
  let vgs_in_hi = $vgs_hi * 1000
  let vgs_in_lo = $vgs_lo * 1000
  let vdsat_in = $vdsat_in * 1000
  let vds_switch = $vds_sw * 1000
  let vdsat_steer = $vdsat_st * 1000
  let vdsat_cas = $vdsat_cas * 1000
  let gds_rise_in = $gds_in_min / $gds_in_sat
  let gds_rise_steer = $gds_st_min / $gds_st_sat
  let gds_rise_cas = $gds_cas_min / $gds_cas_sat
  let stack_avail = ($vout - $vs_hi) * 1000
  let stack_need = ($vout_min - $vs_hi) * 1000
  let stack_slack = ($vout - $vout_min) * 1000
  let vdsat_tail = $vdsat_tail * 1000
  let tail_avail = $vs_lo * 1000
  let tail_need = ($vdsat_tail + $margin) * 1000
  let tail_slack = ($vs_lo - $vdsat_tail - $margin) * 1000
  echo "vgs_in_hi_mv_$&tag = $&vgs_in_hi"
  echo "vgs_in_lo_mv_$&tag = $&vgs_in_lo"
  echo "vdsat_in_mv_$&tag = $&vdsat_in"
  echo "vds_switch_mv_$&tag = $&vds_switch"
  echo "vdsat_steer_mv_$&tag = $&vdsat_steer"
  echo "vdsat_cas_mv_$&tag = $&vdsat_cas"
  echo "gds_rise_in_$&tag = $&gds_rise_in"
  echo "gds_rise_steer_$&tag = $&gds_rise_steer"
  echo "gds_rise_cas_$&tag = $&gds_rise_cas"
  echo "stack_avail_mv_$&tag = $&stack_avail"
  echo "stack_need_mv_$&tag = $&stack_need"
  echo "stack_slack_mv_$&tag = $&stack_slack"
  echo "vdsat_tail_mv_$&tag = $&vdsat_tail"
  echo "tail_avail_mv_$&tag = $&tail_avail"
  echo "tail_need_mv_$&tag = $&tail_need"
  echo "tail_slack_mv_$&tag = $&tail_slack"
end
.endc

delay sizing study for ans_delay_1 and ans_trimdelay_1

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.80
.temp 25
.csparam vdd={vdd}

* sizes in um, the library sets .option scale=1u
.param w_mp1=0.42 l_mp1=0.15
.param w_mn1=0.65 l_mn1=0.35
.param w_mb=0.65  l_mb=0.70
.param w_mt0=0.65 l_mt0=1.00
.param w_mt1=0.65 l_mt1=0.52
.param w_mt2=0.65 l_mt2=0.15
.param w_mp2=1.00 l_mp2=0.15
.param w_mn2=0.42 l_mn2=0.15

* junction area and perimeter of a single finger with 0.26 um of diffusion each side
.param diffusion=0.26

.subckt nfet d g s b width=0.42 length=0.15
xm d g s b sky130_fd_pr__nfet_01v8 w={width} l={length}
+ ad={width*diffusion} as={width*diffusion} pd={2*(width+diffusion)} ps={2*(width+diffusion)}
.ends

.subckt pfet d g s b width=0.42 length=0.15
xm d g s b sky130_fd_pr__pfet_01v8 w={width} l={length}
+ ad={width*diffusion} as={width*diffusion} pd={2*(width+diffusion)} ps={2*(width+diffusion)}
.ends

.subckt ans_trimdelay_1 A T0 T1 T2 VGND VNB VPB VPWR Y
xmp1 n1 A VPWR VPB pfet width={w_mp1} length={l_mp1}
xmn1 n1 A x VNB nfet width={w_mn1} length={l_mn1}
xmb x VPWR VGND VNB nfet width={w_mb} length={l_mb}
xmt0 x T0 VGND VNB nfet width={w_mt0} length={l_mt0}
xmt1 x T1 VGND VNB nfet width={w_mt1} length={l_mt1}
xmt2 x T2 VGND VNB nfet width={w_mt2} length={l_mt2}
xmp2 Y n1 VPWR VPB pfet width={w_mp2} length={l_mp2}
xmn2 Y n1 VGND VNB nfet width={w_mn2} length={l_mn2}
.ends

.subckt ans_delay_1 A VGND VNB VPB VPWR Y
xmp1 n1 A VPWR VPB pfet width={w_mp1} length={l_mp1}
xmn1 n1 A x VNB nfet width={w_mn1} length={l_mn1}
xmb x VPWR VGND VNB nfet width={w_mb} length={l_mb}
xmt0 x VPWR VGND VNB nfet width={w_mt0} length={l_mt0}
xmt1 x VPWR VGND VNB nfet width={w_mt1} length={l_mt1}
xmt2 x VPWR VGND VNB nfet width={w_mt2} length={l_mt2}
xmp2 Y n1 VPWR VPB pfet width={w_mp2} length={l_mp2}
xmn2 Y n1 VGND VNB nfet width={w_mn2} length={l_mn2}
.ends

vpwr vpwr 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vin in 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.5n {vdd} 1.55n 0)

* fast line
xfast_driver in 0 0 vpwr vpwr a_fast ans_delay_1
xfast a_fast 0 0 vpwr vpwr y_fast ans_delay_1
xfast_load y_fast 0 0 vpwr vpwr z_fast ans_delay_1
ca_fast a_fast 0 3f
cy_fast y_fast 0 3f
cz_fast z_fast 0 3f

* slow line
xslow_driver in t0 t1 t2 0 0 vpwr vpwr a_slow ans_trimdelay_1
xslow a_slow t0 t1 t2 0 0 vpwr vpwr y_slow ans_trimdelay_1
xslow_load y_slow t0 t1 t2 0 0 vpwr vpwr z_slow ans_trimdelay_1
ca_slow a_slow 0 3f
cy_slow y_slow 0 3f
cz_slow z_slow 0 3f

* load of y_fast, charged by a ramp
* the copies of mp2 and mn2 are held off and add only their drain junction and overlap capacitance
vramp ramp 0 pwl(0 0 0.2n 0 0.3n {vdd})
xramp_load ramp 0 0 vpwr vpwr z_ramp ans_delay_1
cramp ramp 0 3f
cz_ramp z_ramp 0 3f
xramp_mp2 ramp vpwr vpwr vpwr pfet width={w_mp2} length={l_mp2}
xramp_mn2 ramp 0 0 0 nfet width={w_mn2} length={l_mn2}

* saturation current of mp2
vsense vpwr sat_source 0
xsat_mp2 0 0 sat_source vpwr pfet width={w_mp2} length={l_mp2}

.control
set num_threads=1
save all @m.xfast.xmp2.xm.msky130_fd_pr__pfet_01v8[id]

foreach code 0 1 2 3 4 5 6 7
  destroy all
  let b2 = floor($code/4)
  let b1 = floor($code/2) - 2*b2
  let b0 = $code - 2*floor($code/2)
  let v0 = vdd*b0
  let v1 = vdd*b1
  let v2 = vdd*b2
  alter vt0 dc=$&v0
  alter vt1 dc=$&v1
  alter vt2 dc=$&v2
  tran 0.5p 3n 0 0.5p
  let half = vdd/2
  meas tran rise_fast trig v(a_fast) val=$&half rise=1 targ v(y_fast) val=$&half rise=1
  meas tran rise_slow trig v(a_slow) val=$&half rise=1 targ v(y_slow) val=$&half rise=1
  meas tran fall_slow trig v(a_slow) val=$&half fall=1 targ v(y_slow) val=$&half fall=1
  let lsb = (rise_slow - rise_fast)*1e12
  let rise = rise_slow*1e12
  let fall = fall_slow*1e12
  echo result code $code t_rise $&rise t_fall $&fall lsb $&lsb
end

* the last run is at code 7
let lower = 0.2*vdd
let upper = 0.8*vdd
meas tran fall_fast trig v(a_fast) val=$&half fall=1 targ v(y_fast) val=$&half fall=1
meas tran second_rise trig v(xfast.n1) val=$&half fall=1 targ v(y_fast) val=$&half rise=1
meas tran n1_fall trig v(xfast.n1) val=$&upper fall=1 targ v(xfast.n1) val=$&lower fall=1
meas tran y_rise trig v(y_fast) val=$&lower rise=1 targ v(y_fast) val=$&upper rise=1
meas tran n1_half when v(xfast.n1)=$&half fall=1
meas tran y_half when v(y_fast)=$&half rise=1
let pullup = abs(@m.xfast.xmp2.xm.msky130_fd_pr__pfet_01v8[id])
meas tran pullup_mean avg pullup from=$&n1_half to=$&y_half
meas tran charge integ i(vramp) from=0.1n to=1.2n
meas tran current find i(vsense) at=0.1n
let c_load = -charge/vdd
let t_hand = c_load*vdd/(2*current)
let rise = rise_fast*1e12
let fall = fall_fast*1e12
let second = second_rise*1e12
let n1_slope = n1_fall*1e12
let y_slope = y_rise*1e12
let cap = c_load*1e15
let isat = current*1e6
let imean = pullup_mean*1e6
let hand = t_hand*1e12
echo result fast t_rise $&rise t_fall $&fall second_rise $&second n1_fall $&n1_slope y_rise $&y_slope
echo result hand c_load_ff $&cap isat_ua $&isat t_hand $&hand i_mean_ua $&imean
.endc

.end

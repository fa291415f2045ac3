threshold mismatch of the vernier step, ans_trimdelay_1 against ans_delay_1

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.param vdd=1.80
.temp 25
.param code=1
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
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*floor(code/4)}
vin in 0 pwl(0 0 0.2n 0 0.25n {vdd})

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

.control
set num_threads=1
set samples = 200
set first_seed = 1
set shift = 0.010
set stages = ( xfast_driver xfast xfast_load xslow_driver xslow xslow_load )

* monte carlo
* reset expands the netlist again and draws new agauss values for every
* device, and setseed ahead of it makes each sample reproducible on its own
set sample = 0
repeat $samples
  destroy all
  let seed = $first_seed + $sample
  set seed = "$&seed"
  setseed $seed
  reset
  tran 0.5p 1n 0 0.5p
  let half = vdd/2
  meas tran rise_fast trig v(a_fast) val=$&half rise=1 targ v(y_fast) val=$&half rise=1
  meas tran rise_slow trig v(a_slow) val=$&half rise=1 targ v(y_slow) val=$&half rise=1
  let fast = rise_fast*1e12
  let slow = rise_slow*1e12
  echo result sample $sample seed $seed fast $&fast slow $&slow
  foreach type nfet pfet
    strcmp other $type nfet
    if $other = 0
      set devices = ( xmn1 xmb xmt0 xmt1 xmt2 xmn2 )
    else
      set devices = ( xmp1 xmp2 )
    end
    foreach stage xfast xslow
      foreach device $devices
        let value = @m.{$stage}.{$device}.xm.msky130_fd_pr__{$type}_01v8[delvto]
        echo vth sample $sample {$stage}.{$device} $&value
      end
    end
  end
  let next = $sample + 1
  set sample = "$&next"
end

* threshold sensitivity of every device, mismatch off
alterparam mismatch_factor=0
reset
destroy all
tran 0.5p 1n 0 0.5p
let half = vdd/2
meas tran rise_fast trig v(a_fast) val=$&half rise=1 targ v(y_fast) val=$&half rise=1
meas tran rise_slow trig v(a_slow) val=$&half rise=1 targ v(y_slow) val=$&half rise=1
let fast = rise_fast*1e12
let slow = rise_slow*1e12
echo result nominal fast $&fast slow $&slow

foreach type nfet pfet
  strcmp other $type nfet
  if $other = 0
    set devices = ( xmn1 xmb xmt0 xmt1 xmt2 xmn2 )
  else
    set devices = ( xmp1 xmp2 )
  end
  foreach stage $stages
    foreach device $devices
      set path = @m.{$stage}.{$device}.xm.msky130_fd_pr__{$type}_01v8[delvto]
      let original = $path
      set original = "$&original"
      foreach sign 1 -1
        destroy all
        let delta = $sign*$shift
        set delta = "$&delta"
        let moved = $original + $delta
        alter $path = $&moved
        tran 0.5p 1n 0 0.5p
        let half = vdd/2
        meas tran rise_fast trig v(a_fast) val=$&half rise=1 targ v(y_fast) val=$&half rise=1
        meas tran rise_slow trig v(a_slow) val=$&half rise=1 targ v(y_slow) val=$&half rise=1
        let fast = rise_fast*1e12
        let slow = rise_slow*1e12
        echo result shift {$stage}.{$device} $delta fast $&fast slow $&slow
      end
      alter $path = $original
    end
  end
end
rusage
.endc

.end

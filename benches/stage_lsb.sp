stage_lsb: Vernier LSB of every trim code, ans_trimdelay_1 against ans_delay_1 loaded as in a slice

* each tap carries the next stage, the sampler's input (8.2 fF at scale 2, from the study Mismatch budget) and 2 fF of wire
.param tap_load=10.2f
.csparam vdd={vdd}

vpwr vpwr 0 {vdd}
vin in 0 pwl(0 0 0.2n 0 0.22n {vdd})

* fast line, stage under test from f1 to f2
xf0 in 0 0 vpwr vpwr f1 ans_delay_1
xf1 f1 0 0 vpwr vpwr f2 ans_delay_1
xf2 f2 0 0 vpwr vpwr f3 ans_delay_1
xf3 f3 0 0 vpwr vpwr f4 ans_delay_1
cf1 f1 0 {tap_load}
cf2 f2 0 {tap_load}
cf3 f3 0 {tap_load}
cf4 f4 0 {tap_load}

* slow line at code 0
xs0_0 in 0 0 0 0 0 vpwr vpwr s0_1 ans_trimdelay_1
xs0_1 s0_1 0 0 0 0 0 vpwr vpwr s0_2 ans_trimdelay_1
xs0_2 s0_2 0 0 0 0 0 vpwr vpwr s0_3 ans_trimdelay_1
xs0_3 s0_3 0 0 0 0 0 vpwr vpwr s0_4 ans_trimdelay_1
cs0_1 s0_1 0 {tap_load}
cs0_2 s0_2 0 {tap_load}
cs0_3 s0_3 0 {tap_load}
cs0_4 s0_4 0 {tap_load}

* slow line at code 1
xs1_0 in vpwr 0 0 0 0 vpwr vpwr s1_1 ans_trimdelay_1
xs1_1 s1_1 vpwr 0 0 0 0 vpwr vpwr s1_2 ans_trimdelay_1
xs1_2 s1_2 vpwr 0 0 0 0 vpwr vpwr s1_3 ans_trimdelay_1
xs1_3 s1_3 vpwr 0 0 0 0 vpwr vpwr s1_4 ans_trimdelay_1
cs1_1 s1_1 0 {tap_load}
cs1_2 s1_2 0 {tap_load}
cs1_3 s1_3 0 {tap_load}
cs1_4 s1_4 0 {tap_load}

* slow line at code 2
xs2_0 in 0 vpwr 0 0 0 vpwr vpwr s2_1 ans_trimdelay_1
xs2_1 s2_1 0 vpwr 0 0 0 vpwr vpwr s2_2 ans_trimdelay_1
xs2_2 s2_2 0 vpwr 0 0 0 vpwr vpwr s2_3 ans_trimdelay_1
xs2_3 s2_3 0 vpwr 0 0 0 vpwr vpwr s2_4 ans_trimdelay_1
cs2_1 s2_1 0 {tap_load}
cs2_2 s2_2 0 {tap_load}
cs2_3 s2_3 0 {tap_load}
cs2_4 s2_4 0 {tap_load}

* slow line at code 3
xs3_0 in vpwr vpwr 0 0 0 vpwr vpwr s3_1 ans_trimdelay_1
xs3_1 s3_1 vpwr vpwr 0 0 0 vpwr vpwr s3_2 ans_trimdelay_1
xs3_2 s3_2 vpwr vpwr 0 0 0 vpwr vpwr s3_3 ans_trimdelay_1
xs3_3 s3_3 vpwr vpwr 0 0 0 vpwr vpwr s3_4 ans_trimdelay_1
cs3_1 s3_1 0 {tap_load}
cs3_2 s3_2 0 {tap_load}
cs3_3 s3_3 0 {tap_load}
cs3_4 s3_4 0 {tap_load}

* slow line at code 4
xs4_0 in 0 0 vpwr 0 0 vpwr vpwr s4_1 ans_trimdelay_1
xs4_1 s4_1 0 0 vpwr 0 0 vpwr vpwr s4_2 ans_trimdelay_1
xs4_2 s4_2 0 0 vpwr 0 0 vpwr vpwr s4_3 ans_trimdelay_1
xs4_3 s4_3 0 0 vpwr 0 0 vpwr vpwr s4_4 ans_trimdelay_1
cs4_1 s4_1 0 {tap_load}
cs4_2 s4_2 0 {tap_load}
cs4_3 s4_3 0 {tap_load}
cs4_4 s4_4 0 {tap_load}

* slow line at code 5
xs5_0 in vpwr 0 vpwr 0 0 vpwr vpwr s5_1 ans_trimdelay_1
xs5_1 s5_1 vpwr 0 vpwr 0 0 vpwr vpwr s5_2 ans_trimdelay_1
xs5_2 s5_2 vpwr 0 vpwr 0 0 vpwr vpwr s5_3 ans_trimdelay_1
xs5_3 s5_3 vpwr 0 vpwr 0 0 vpwr vpwr s5_4 ans_trimdelay_1
cs5_1 s5_1 0 {tap_load}
cs5_2 s5_2 0 {tap_load}
cs5_3 s5_3 0 {tap_load}
cs5_4 s5_4 0 {tap_load}

* slow line at code 6
xs6_0 in 0 vpwr vpwr 0 0 vpwr vpwr s6_1 ans_trimdelay_1
xs6_1 s6_1 0 vpwr vpwr 0 0 vpwr vpwr s6_2 ans_trimdelay_1
xs6_2 s6_2 0 vpwr vpwr 0 0 vpwr vpwr s6_3 ans_trimdelay_1
xs6_3 s6_3 0 vpwr vpwr 0 0 vpwr vpwr s6_4 ans_trimdelay_1
cs6_1 s6_1 0 {tap_load}
cs6_2 s6_2 0 {tap_load}
cs6_3 s6_3 0 {tap_load}
cs6_4 s6_4 0 {tap_load}

* slow line at code 7
xs7_0 in vpwr vpwr vpwr 0 0 vpwr vpwr s7_1 ans_trimdelay_1
xs7_1 s7_1 vpwr vpwr vpwr 0 0 vpwr vpwr s7_2 ans_trimdelay_1
xs7_2 s7_2 vpwr vpwr vpwr 0 0 vpwr vpwr s7_3 ans_trimdelay_1
xs7_3 s7_3 vpwr vpwr vpwr 0 0 vpwr vpwr s7_4 ans_trimdelay_1
cs7_1 s7_1 0 {tap_load}
cs7_2 s7_2 0 {tap_load}
cs7_3 s7_3 0 {tap_load}
cs7_4 s7_4 0 {tap_load}

.control
set num_threads=1
tran 1p 1.5n 0 1p
let half = vdd/2
meas tran fast trig v(f1) val=half rise=1 targ v(f2) val=half rise=1
meas tran slow0 trig v(s0_1) val=half rise=1 targ v(s0_2) val=half rise=1
meas tran slow1 trig v(s1_1) val=half rise=1 targ v(s1_2) val=half rise=1
meas tran slow2 trig v(s2_1) val=half rise=1 targ v(s2_2) val=half rise=1
meas tran slow3 trig v(s3_1) val=half rise=1 targ v(s3_2) val=half rise=1
meas tran slow4 trig v(s4_1) val=half rise=1 targ v(s4_2) val=half rise=1
meas tran slow5 trig v(s5_1) val=half rise=1 targ v(s5_2) val=half rise=1
meas tran slow6 trig v(s6_1) val=half rise=1 targ v(s6_2) val=half rise=1
meas tran slow7 trig v(s7_1) val=half rise=1 targ v(s7_2) val=half rise=1
let lsb = vector(8)
let lsb[0] = (slow0 - fast)*1e12
let lsb[1] = (slow1 - fast)*1e12
let lsb[2] = (slow2 - fast)*1e12
let lsb[3] = (slow3 - fast)*1e12
let lsb[4] = (slow4 - fast)*1e12
let lsb[5] = (slow5 - fast)*1e12
let lsb[6] = (slow6 - fast)*1e12
let lsb[7] = (slow7 - fast)*1e12
let code0 = lsb[0]
echo lsb_code0_ps = $&code0
let code1 = lsb[1]
echo lsb_code1_ps = $&code1
let code2 = lsb[2]
echo lsb_code2_ps = $&code2
let code3 = lsb[3]
echo lsb_code3_ps = $&code3
let code4 = lsb[4]
echo lsb_code4_ps = $&code4
let code5 = lsb[5]
echo lsb_code5_ps = $&code5
let code6 = lsb[6]
echo lsb_code6_ps = $&code6
let code7 = lsb[7]
echo lsb_code7_ps = $&code7
let fast_ps = fast*1e12
echo fast_delay_ps = $&fast_ps
* the code whose LSB lies nearest 15 ps
let error = abs(lsb - 15)/15*100
let nearest = vecmin(error)
echo lsb_error_pct = $&nearest
let span = lsb[0] - lsb[7]
echo trim_span_ps = $&span
.endc

.end

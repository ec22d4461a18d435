* ota_step: ota_core and cmfb in the amplify connection, settling and noise
.include $ROOT/benches/ota_bias.inc
.param cs=4.68p cf=1.2p cp=0.3p cload=0.5p
.param full=0.73 small=0.073 drive_cm=0.9 gsw=0.01
.param tph=22n tno=1.5n tedge=100p thold=60n tearly=0.5n tpre=2n
.param f0=20n r1={f0+tno} s1={r1+tph+tno} r2={s1+thold+tno} s2={r2+tph+tno} r3={s2+thold+tno}
.param s3={r3+tph+tno} tend={s3+thold}
.param dfull={full*cf/cs} dsmall={small*cf/cs}
.csparam s1={s1} r3={r3} r1={r1} cycle_end={r1+2*(tph+tno)} tend={tend}

* The tail servo of the bias block oscillates in a transient. A capacitor at each replica drain
* makes that node the dominant pole of its servo.
Ctailrep tailrep_d 0 1n
Csourcerep sourcerep_d 0 1n
Cboostrep boostrep_d 0 1n

Xdut inp inn outp outn vcmfb vbn vbp vbp_boost vbp_casc_boost vref_fold vref_sink vdd_core vss ota_core
Xcmfb outp outn vocm vcm_bias vcmfb phi1 phi2 vdd vss cmfb

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcore vdd vdd_core 0
Vocm vocm 0 {vocm}
Vsum vcmi 0 {vcmi}
Vcmbias vcm_bias 0 0.7

* stage capacitors, with inp the summing node of side p (outp falls as inp rises)
Csp botp inp {cs}
Csn botn inn {cs}
Cfp inp outp {cf}
Cfn inn outn {cf}
Cpp inp 0 {cp}
Cpn inn 0 {cp}
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

* bottom-plate drive, which gives a residue of -(cs/cf) times the step of vdiff
Vdrivecm drivecm 0 {drive_cm}
Ebotp botp drivecm vdiff 0 0.5
Ebotn botn drivecm vdiff 0 -0.5
Vdiff vdiff 0 dc 0 ac 1 pwl(0 0 {tpre} 0 {tpre+tedge} {dfull} {r1} {dfull} {r1+tedge} 0
+ {s1} 0 {s1+tedge} {-dfull} {r2} {-dfull} {r2+tedge} 0
+ {s2} 0 {s2+tedge} {dfull} {r3} {dfull} {r3+tedge} 0
+ {s3} 0 {s3+tedge} {-dsmall})

* clocks, starting in phase 2
Vphi1 phi1 0 pwl(0 0 {r1} 0 {r1+tedge} {vdd} {r1+tph} {vdd} {r1+tph+tedge} 0
+ {r2} 0 {r2+tedge} {vdd} {r2+tph} {vdd} {r2+tph+tedge} 0
+ {r3} 0 {r3+tedge} {vdd} {r3+tph} {vdd} {r3+tph+tedge} 0)
Vphi1e phi1e 0 pwl(0 0 {r1} 0 {r1+tedge} {vdd} {r1+tph-tearly} {vdd} {r1+tph-tearly+tedge} 0
+ {r2} 0 {r2+tedge} {vdd} {r2+tph-tearly} {vdd} {r2+tph-tearly+tedge} 0
+ {r3} 0 {r3+tedge} {vdd} {r3+tph-tearly} {vdd} {r3+tph-tearly+tedge} 0)
Vphi2 phi2 0 pwl(0 {vdd} {f0} {vdd} {f0+tedge} 0
+ {s1} 0 {s1+tedge} {vdd} {s1+thold} {vdd} {s1+thold+tedge} 0
+ {s2} 0 {s2+tedge} {vdd} {s2+thold} {vdd} {s2+thold+tedge} 0
+ {s3} 0 {s3+tedge} {vdd})

* phase-1 switches, ideal
Bresetp inp vcmi I = (v(inp) - v(vcmi))*{gsw}*0.5*(1 + tanh(20*(v(phi1e) - {vdd}/2)))
Bresetn inn vcmi I = (v(inn) - v(vcmi))*{gsw}*0.5*(1 + tanh(20*(v(phi1e) - {vdd}/2)))
Bshort outp outn I = (v(outp) - v(outn))*{gsw}*0.5*(1 + tanh(20*(v(phi1) - {vdd}/2)))

* DC path of the summing nodes, open from 1 kHz up
Lfbp outp fbp 1G
Lfbn outn fbn 1G
Vshiftp inp fbp {vcmi-vocm}
Vshiftn inn fbn {vcmi-vocm}

* vcmfb has no DC path through the cmfb. For the first operating point an ideal loop sets the
* output common mode to vocm. Afterwards vcmfb is held at the value found and let go at 1 ns,
* because the ideal loop's gain of 900 makes it unstable in a transient.
Vcmactive cmactive 0 1
Vcmhold cmhold 0 0
Vcmrelease cmrelease 0 pwl(0 1 1n 1 1.1n 0)
Bcmtarget cmtarget 0 V = v(cmactive)*{vdd}/2*(1 + tanh(1000*((v(outp) + v(outn))/2 - v(vocm))))
+ + (1 - v(cmactive))*v(cmhold)
Bcmloop vcmfb cmtarget I = v(cmrelease)*1m*(v(vcmfb) - v(cmtarget))

Bktc ktc 0 V = 1e6*sqrt(2*1.380649e-23*(temper + 273.15)*({cs} + {cf} + {cp}))/{cs}

.nodeset v(outp)=0.75 v(outn)=0.75 v(inp)=1.0 v(inn)=1.0 v(vcmfb)=0.68 v(vbn)=0.74 v(vbp)=0.50 v(vbp_boost)=0.77
.nodeset v(xdut.fold_p)=1.48 v(xdut.fold_n)=1.48 v(xdut.sink_p)=0.19 v(xdut.sink_n)=0.19 v(xdut.tail)=0.24
.nodeset v(xdut.pgate_p)=0.54 v(xdut.pgate_n)=0.54 v(xdut.ngate_p)=0.91 v(xdut.ngate_n)=0.91

.control
set num_threads=1

op
let vcmfb_op = v(vcmfb)
let ktc_uv = v(ktc)
print vcmfb_op ktc_uv
alter @vcmbias[dc] = $&vcmfb_op
alter @vcmhold[dc] = $&vcmfb_op
alter @vcmactive[dc] = 0

ac lin 1 1k 1k
let closed_loop_gain = real(-(v(outp) - v(outn))/v(vdiff))
print closed_loop_gain

noise v(outp,outn) vdiff dec 20 1k 10G 1
print onoise_total
print all > ota_step_noise.txt

tran 100p $&tend 0 100p
let vod = v(outp) - v(outn)
let cm_dev = (v(outp) + v(outn))/2 - v(vocm)
meas tran fold_p_min min v(xdut.fold_p) from=$&s1 to=$&r3
meas tran fold_n_min min v(xdut.fold_n) from=$&s1 to=$&r3
meas tran cm_high max cm_dev from=$&s1 to=$&tend
meas tran cm_low min cm_dev from=$&s1 to=$&tend
meas tran core_current avg i(vcore) from=$&r1 to=$&cycle_end
set wr_singlescale
set wr_vecnames
wrdata ota_step_wave.txt vod v(phi2) v(vdiff)
.endc
.end

* ota_ac: open-loop gain and phase of ota_core, differential loop closed at DC only
.include $ROOT/benches/ota_bias.inc
.param cload=1.6p swing=0

Xdut inp inn outp outn vcmfb vbn vbp vbp_boost vbp_casc_boost vref_fold vref_sink vdd vss ota_core

Vdd vdd 0 {vdd}
Vss vss 0 0
Vocm vocm 0 {vocm}

* differential loop: 1 GH to each input, level-shifted from vocm to vcmi; swing sets the
* differential output that the loop holds
Lfbp outp fbp 1G
Lfbn outn fbn 1G
Vshiftp inp fbp {vcmi-vocm-swing/2}
Vshiftn inn fbn {vcmi-vocm+swing/2}
Cinp inp drivep 1
Cinn inn driven 1
Vdrivep drivep 0 dc 0 ac 0.5
Vdriven driven 0 dc 0 ac 0.5 180
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

* common-mode loop
Bcmfb vcmfb 0 V = 0.9 + 0.9*tanh(1000*((v(outp) + v(outn))/2 - v(vocm)))

* booster outputs, held at AC ground only in the pole2 run
Choldpp xdut.pgate_p 0 1e-18
Choldpn xdut.pgate_n 0 1e-18
Choldnp xdut.ngate_p 0 1e-18
Choldnn xdut.ngate_n 0 1e-18

* the operating point is found in one Newton run from here, where gmin stepping takes 30 s a run
.nodeset v(outp)={vocm+swing/2} v(outn)={vocm-swing/2} v(inp)=1.0 v(inn)=1.0 v(vcmfb)=0.68 v(vbn)=0.74 v(vbp)=0.50 v(vbp_boost)=0.77
.nodeset v(xdut.fold_p)=1.48 v(xdut.fold_n)=1.48 v(xdut.sink_p)=0.19 v(xdut.sink_n)=0.19 v(xdut.tail)=0.24
.nodeset v(xdut.pgate_p)=0.54 v(xdut.pgate_n)=0.54 v(xdut.ngate_p)=0.91 v(xdut.ngate_n)=0.91

* probe of the NMOS-cascode booster input, used only in the booster gain run
Isinkprobe 0 xdut.sink_p dc 0 ac 0

* window of the operating-point differential output about the swing the loop holds
Vwindow window 0 0
Bvod vod 0 V = v(outp) - v(outn) - {swing}

.control
set num_threads=1

op
let pgate_p = v(xdut.pgate_p)
let pgate_n = v(xdut.pgate_n)
let ngate_p = v(xdut.ngate_p)
let ngate_n = v(xdut.ngate_n)
print pgate_p pgate_n ngate_p ngate_n
let vds_tail = v(xdut.tail)
let vsd_source_p = v(vdd) - v(xdut.fold_p)
let vsd_source_n = v(vdd) - v(xdut.fold_n)
let vsd_pcascode_p = v(xdut.fold_p) - v(outp)
let vsd_pcascode_n = v(xdut.fold_n) - v(outn)
let vds_ncascode_p = v(outp) - v(xdut.sink_p)
let vds_ncascode_n = v(outn) - v(xdut.sink_n)
let vds_sink_p = v(xdut.sink_p)
let vds_sink_n = v(xdut.sink_n)
print vds_tail vsd_source_p vsd_source_n vsd_pcascode_p vsd_pcascode_n
print vds_ncascode_p vds_ncascode_n vds_sink_p vds_sink_n
let vds_pb_tail_p = v(xdut.pb_tail_p)
let vds_pb_tail_n = v(xdut.pb_tail_n)
let vsd_pb_source_p = v(vdd) - v(xdut.pb_fold_out_p)
let vsd_pb_source_n = v(vdd) - v(xdut.pb_fold_out_n)
let vsd_pb_cascode_p = v(xdut.pb_fold_out_p) - v(xdut.pgate_p)
let vsd_pb_cascode_n = v(xdut.pb_fold_out_n) - v(xdut.pgate_n)
let vsd_nb_tail_p = v(vdd) - v(xdut.nb_tail_p)
let vsd_nb_tail_n = v(vdd) - v(xdut.nb_tail_n)
let vsd_nb_input_p = v(xdut.nb_tail_p) - v(xdut.ngate_p)
let vsd_nb_input_n = v(xdut.nb_tail_n) - v(xdut.ngate_n)
print vds_pb_tail_p vds_pb_tail_n vsd_pb_source_p vsd_pb_source_n vsd_pb_cascode_p vsd_pb_cascode_n
print vsd_nb_tail_p vsd_nb_tail_n vsd_nb_input_p vsd_nb_input_n

* the measure finds nothing when the output lies more than 50 mV from the swing, and vod_mv rests on it;
* the sweep starts one step below -50 mV because meas never finds a crossing in the first step of a sweep,
* and it has three points only because every point costs a gmin stepping at ss_cold
dc Vwindow -0.15 0.05 0.1
meas dc vod_found when v(window)=v(vod)
let vod_mv = 1000*vod_found
print vod_mv

ac dec 20 1 10G
let gain = -(v(outp) - v(outn))/(v(inp) - v(inn))
let gain_db = db(gain)
let gain_deg = 180/pi*cph(gain)
meas ac dc_gain_db find gain_db at=1
let dc_gain_vocm_db = dc_gain_db
print dc_gain_vocm_db
meas ac ugf_hz when gain_db=0
let loop_db = -20*log10(0.19)
meas ac crossover_hz when gain_db=$&loop_db
set crossover = $&crossover_hz
meas ac crossover_deg find gain_deg at=$&crossover_hz
let phase_margin_deg = 180 + crossover_deg
print phase_margin_deg

* fold node and sink drain following their references
alter @vdrivep[acmag] = 0
alter @vdriven[acmag] = 0
alter @vref_fold[acmag] = 1
ac dec 20 1 10G
let fold_track = db(v(xdut.fold_p)/v(vref_fold))
meas ac fold_track_db find fold_track at=1
meas ac fold_peak max fold_track
let pbooster_peak_db = fold_peak - fold_track_db
print pbooster_peak_db
let fold_corner = fold_track_db - 3
meas ac pbooster_track_hz when fold_track=$&fold_corner

alter @vref_fold[acmag] = 0
alter @vref_sink[acmag] = 1
ac dec 20 1 10G
let sink_track = db(v(xdut.sink_p)/v(vref_sink))
meas ac sink_track_db find sink_track at=1
meas ac sink_peak max sink_track
let nbooster_peak_db = sink_peak - sink_track_db
print nbooster_peak_db
let sink_corner = sink_track_db - 3
meas ac nbooster_track_hz when sink_track=$&sink_corner

* main non-dominant pole: 45 degrees of excess phase with every booster output held
alter @vref_sink[acmag] = 0
alter @vdrivep[acmag] = 0.5
alter @vdriven[acmag] = 0.5
alter @choldpp[capacitance] = 1
alter @choldpn[capacitance] = 1
alter @choldnp[capacitance] = 1
alter @choldnn[capacitance] = 1
ac dec 20 1k 10G
let held = -(v(outp) - v(outn))/(v(inp) - v(inn))
let held_deg = 180/pi*cph(held)
meas ac pole2_hz when held_deg=-135
set pole2 = $&pole2_hz

* booster gain from the sensed node to the cascode gate, outputs held at AC ground so that nothing
* but the booster drives the gate; the pair excites the fold node and Isinkprobe the sink drain
alter @choldpp[capacitance] = 1e-18
alter @choldpn[capacitance] = 1e-18
alter @choldnp[capacitance] = 1e-18
alter @choldnn[capacitance] = 1e-18
alter @cloadp[capacitance] = 1
alter @cloadn[capacitance] = 1
alter @isinkprobe[acmag] = 1
ac dec 20 1 10G
let pbooster_gain = db(v(xdut.pgate_p)/v(xdut.fold_p))
let nbooster_gain = db(v(xdut.ngate_p)/v(xdut.sink_p))
meas ac pbooster_hz when pbooster_gain=0
meas ac nbooster_hz when nbooster_gain=0
let pbooster_window_low = pbooster_hz/$crossover
let pbooster_window_high = $pole2/pbooster_hz
let nbooster_window_low = nbooster_hz/$crossover
let nbooster_window_high = $pole2/nbooster_hz
print pbooster_window_low pbooster_window_high nbooster_window_low nbooster_window_high

* gain at the ends of the residue swing, +-0.365 V a side; every dc_gain_db is judged
alterparam swing=0.73
reset
op
let pgate_p_high = v(xdut.pgate_p)
let pgate_n_high = v(xdut.pgate_n)
let ngate_p_high = v(xdut.ngate_p)
let ngate_n_high = v(xdut.ngate_n)
print pgate_p_high pgate_n_high ngate_p_high ngate_n_high
dc Vwindow -0.15 0.05 0.1
meas dc vod_high_found when v(window)=v(vod)
let vod_high_mv = 1000*vod_high_found
print vod_high_mv
ac dec 10 1 10
let gain_db = db(-(v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac dc_gain_db find gain_db at=1
let dc_gain_high_db = dc_gain_db
print dc_gain_high_db

alterparam swing=-0.73
reset
op
let pgate_p_low = v(xdut.pgate_p)
let pgate_n_low = v(xdut.pgate_n)
let ngate_p_low = v(xdut.ngate_p)
let ngate_n_low = v(xdut.ngate_n)
print pgate_p_low pgate_n_low ngate_p_low ngate_n_low
dc Vwindow -0.15 0.05 0.1
meas dc vod_low_found when v(window)=v(vod)
let vod_low_mv = 1000*vod_low_found
print vod_low_mv
ac dec 10 1 10
let gain_db = db(-(v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac dc_gain_db find gain_db at=1
let dc_gain_low_db = dc_gain_db
print dc_gain_low_db
.endc
.end

* bias and levels of ota_core, shared by its testbenches
* make ota-table writes the replica sizes, currents and levels from design/ota.json. boost_drop and
* casc_shift are not written, because they follow from the booster source and cascode densities and
* lengths, which make size keeps from the hand record
.param vcmi=1 vocm=0.75 fold_drop=0.34 sink_top=0.196 boost_drop=0.256 casc_shift=0.225

* bias: each gate is servoed, within the rails, until a replica finger carries its share at the drain
* voltage it has in the core; the finger sizes and currents are those of the sizing record
.param pair_w=5.75 pair_l=0.5 pair_id={360.044u/28}
.param tail_w=5.8 tail_l=1 tail_id={720.088u/44}
.param source_w=5.95 source_l=1 source_id={800u/46}
.param boost_w=5.85 boost_l=2 boost_id={31.038u/8}

Vfoldlevel foldlevel 0 {vdd-fold_drop}
Vcmi vcmi_node 0 {vcmi}
Ibn 0 tailrep_d {pair_id}
Xtailrep_pair tailrep_d vcmi_node tailrep_s 0 sky130_fd_pr__nfet_01v8 w={pair_w} l={pair_l}
Xtailrep tailrep_s vbn 0 0 sky130_fd_pr__nfet_01v8 w={tail_w*pair_id/tail_id} l={tail_l}
Bbn vbn 0 V = 0.9 + 0.9*tanh(100*(v(tailrep_d) - v(foldlevel)))

Ibp sourcerep_d 0 {source_id}
Xsourcerep sourcerep_d vbp vdd vdd sky130_fd_pr__pfet_01v8 w={source_w} l={source_l}
Bbp vbp 0 V = 0.9 + 0.9*tanh(100*(v(sourcerep_d) - v(foldlevel)))

Vboostlevel boostlevel 0 {vdd-boost_drop}
Ibpb boostrep_d 0 {boost_id}
Xboostrep boostrep_d vbp_boost vdd vdd sky130_fd_pr__pfet_01v8 w={boost_w} l={boost_l}
Bbpb vbp_boost 0 V = 0.9 + 0.9*tanh(100*(v(boostrep_d) - v(boostlevel)))
Ecasc vbp_casc_boost cascshift vbp_boost 0 1
Vcascshift cascshift 0 {-casc_shift}

Vref_fold vref_fold 0 dc {vdd-fold_drop} ac 0
Vref_sink vref_sink 0 dc {sink_top} ac 0

# ota_step cases

run_log.txt, post_log.txt, ota_step_wave.txt and ota_step_noise.txt come from one run of
`signoff sim signoff/frontend.toml ota_step --schematic --samples 40 -j 6` (its tt run) on the
re-sized hand record design/ota_start.json, with netlists that carry mult beside m. They were
written by `python3 tests/cases/ota_step/trim.py RUN_FOLDER`. It copies run.log and post.log as
run_log.txt and post_log.txt (the project ignores *.log), keeps in the waveform every sample of the
first 35 ns of each amplify phase and every fourth sample elsewhere, and keeps in the noise file
only the total and one line for each device. post_log.txt is what benches/ota_step.py printed on
the untrimmed run.

ota_ac_tt_log.txt is the run.log of the tt run of `signoff sim signoff/frontend.toml ota_ac --schematic
--samples 40 -j 6` on the same record and netlists, for the open-loop gain.

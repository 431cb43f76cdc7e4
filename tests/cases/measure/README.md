# Inputs of tests/test_measure.py

- `cases.sp` (ideal elements, run here with `ngspice -b cases.sp`, ngspice 45)
  writes `tran_thd.txt`, `tran_settle.txt`, `ac_bw.txt`, `ac_bw_nosingle.txt`
  (same ac data without `wr_singlescale`), `ac_pm.txt`, `noise_rc.txt` and
  `dc_zero.txt`.
- `make_synthetic.py` (`python3 make_synthetic.py`) writes `thd_synth.txt`,
  `ac_synth.txt`, `ac_onename.txt`, `noise_synth.txt`, `zero_synth.txt` and
  `settle_synth.txt` in the same layout, from formulas with known answers.
- `empty.txt`, `header_only.txt`, `garbled.txt`, `nan.txt`, `short_row.txt`
  and `no_header.txt` are hand-written malformed files.

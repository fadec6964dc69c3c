# Test inputs written by the project

- gm_tt.log: the gm bench's ngspice log at the typical corner on the gm_unit schematic, written by
  `signoff sim signoff/lpf.toml gm --schematic --corner tt` (benches/gm.spice, sizes of
  sizing/lpf_bridge.param as of issue 2), copied whole.
- gm_tt_*.log, gm_ffhot_header.log: gm_tt.log with one line changed by sed (tests/cases/make_logs.sh
  holds the commands): the gm at vtune 50 mV with its sign flipped (wrong_sense), doubled (factor2),
  replaced by the 600 mV value (other_edge), made unreadable (garbled) or deleted (no_gm), and the
  corner in the title changed to ff_hot (ffhot_header).
- param_*.param: sizing files with one fault each, for the reader's tests.
- gm_known_cell.spice: an ideal stand-in for gm_unit whose gm bench figures are known by hand
  (its header gives them); tests/test_gm_deck.py runs benches/gm.spice on it.

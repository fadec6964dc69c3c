#!/bin/sh
# Generator of the planted gm bench logs in tests/cases/ from gm_tt.log (see README.md there).
set -e
cd "$(dirname "$0")"
L=gm_tt.log
sed 's/^gm_us = 2.24846$/gm_us = -2.24846/' $L > gm_tt_wrong_sense.log
sed 's/^gm_us = 2.24846$/gm_us = 4.49692/' $L > gm_tt_factor2.log
sed 's/^gm_us = 2.24846$/gm_us = 26.8011/' $L > gm_tt_other_edge.log
sed 's/^gm_us = 2.24846$/gm_us = 2.2x4846/' $L > gm_tt_garbled.log
sed '/^gm_us = 2.24846$/d' $L > gm_tt_no_gm.log
sed 's/run at tt, 3.3 v, 27 c/run at ff_hot, 3.6 v, 125 c/' $L > gm_ffhot_header.log

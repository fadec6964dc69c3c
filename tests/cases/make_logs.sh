#!/bin/sh
# Planted gm bench logs in tests/cases/ from gm2_tt.log and gm2_offset_tt.log (see README.md there)
set -e
cd "$(dirname "$0")"

# gm bench: one cell's gm at 50 mV with its sign flipped, doubled, or taken from 600 mV
L=gm2_tt.log
sed 's/^matched_gm_us = 6.82845$/matched_gm_us = -6.82845/' $L > gm2_tt_matched_wrong_sense.log
sed 's/^fast_gm_us = 6.95758$/fast_gm_us = -6.95758/' $L > gm2_tt_fast_wrong_sense.log
sed 's/^matched_gm_us = 6.82845$/matched_gm_us = 13.6569/' $L > gm2_tt_matched_factor2.log
sed 's/^fast_gm_us = 6.95758$/fast_gm_us = 13.91516/' $L > gm2_tt_fast_factor2.log
sed 's/^matched_gm_us = 6.82845$/matched_gm_us = 82.9695/' $L > gm2_tt_matched_other_edge.log
sed 's/^fast_gm_us = 6.95758$/fast_gm_us = 83.015/' $L > gm2_tt_fast_other_edge.log
echo "make_logs: wrote the planted gm figures of $L"

# gm bench: unreadable, missing, printed twice, out of place, stale point, other corner
sed 's/^fast_gm_us = 13.9155$/fast_gm_us = 13.9x155/' $L > gm2_tt_garbled.log
sed 's/^matched_gm_us = 6.82845$/matched_gm_us = nan/' $L > gm2_tt_nan.log
sed '/^matched_gm_us = 6.82845$/d' $L > gm2_tt_matched_no_gm50.log
sed '/^fast_gm_us = 32.4116$/d' $L > gm2_tt_fast_no_gm_lo.log
sed '/^matched_gm_us = 27.8946$/p' $L > gm2_tt_matched_gm200_twice.log
sed '/^fast_gm_us = 6.95758$/p' $L > gm2_tt_fast_gm50_twice.log
sed '/^vtune_mv = 50$/d' $L > gm2_tt_before_vtune.log
sed 's/^vtune_mv = 242.9$/vtune_mv = 243/' $L > gm2_tt_stale_hi.log
sed 's/run at tt, 3.3 v, 27 c/run at ff_hot, 3.6 v, 125 c/' $L > gm2_tt_ffhot_header.log
echo "make_logs: wrote the faulty logs of $L"

# offset bench: the sample template, and one fault each for a sample folder
O=gm2_offset_tt.log
sed -E 's/^(matched|fast)_(vos_[a-z_]*mv) = .*$/\1_\2 = {\1_\2}/' $O > gm2_offset_template.log
sed 's/^fast_vos_lo_mv = 3.91585E-10$/fast_vos_lo_mv = 3.91x585E-10/' $O > gm2_offset_tt_garbled.log
sed '/^matched_vos_hi_mv = /d' $O > gm2_offset_tt_no_matched_hi.log
sed '/^fast_vos_mv = /p' $O > gm2_offset_tt_fast_twice.log
sed 's/^vtune_mv = 231.4$/vtune_mv = 231.5/' $O > gm2_offset_tt_stale_lo.log
sed 's/run at tt, 3.3 v, 27 c/run at ff_hot, 3.6 v, 125 c/' $O > gm2_offset_tt_ffhot_header.log
echo "make_logs: wrote the sample template and the faulty logs of $O"

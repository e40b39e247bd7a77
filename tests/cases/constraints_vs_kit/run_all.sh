#!/bin/sh
# Every bisection of reports/constraints_vs_kit.md, into OUT/constraints_vs_kit.csv (about 3 900
# ngspice runs, under an hour on one core from an empty cache; 16 s from a warm one).
#   PDK=ihp-sg13g2 CORE=7 sh tests/cases/constraints_vs_kit/run_all.sh /work/wt/i25-cons-out
set -e
OUT=${1:?out folder}
CORE=${CORE:-7}
M="taskset -c $CORE .venv/bin/python tests/cases/constraints_vs_kit/measure.py $OUT"
C4=00,03,30,33
ALL=00,01,02,03,10,11,12,13,20,21,22,23,30,31,32,33
CSV=$OUT/constraints_vs_kit.csv
{
$M lgcp_hold_rise base,stay05,stay20,stay50,load23f,load108f,clkpulse,extracted,drv_con,drv_both,rc_con,rc_both,erf_both,tanh_con,tanh_rel,tanh_both,net110,net130,net150,int_gate50 $C4
$M lgcp_hold_rise int_gate10,tanh_push20_int_gate10h $ALL
$M lgcp_setup_rise base,push05,push50,load23f,load108f,clkpulse,extracted,drv_con,drv_both,rc_con,rc_both,erf_both,tanh_con,tanh_rel,tanh_both,int_gate_d2q,int_gate_d2q20 $C4
$M lgcp_setup_rise push20,tanh_push20 $ALL
$M lgcp_hold_fall base,push20,load108f,tanh_con,tanh_both $C4
$M lgcp_hold_fall int_gate10h,tanh_push20_int_gate10h $ALL
$M lgcp_setup_fall base,load108f,tanh_con,tanh_both $C4
$M lgcp_setup_fall int_gate_fall,tanh_push20,tanh_push20_int_gate_fall $ALL
$M dfrbp_setup_rise push50,load108f,drv_con,tanh_con,tanh_both $C4
$M dfrbp_setup_rise base,push20,tanh_push20 $ALL
$M dfrbp_hold_rise load108f,tanh_both,net6_10 $C4
$M dfrbp_hold_rise base,push20,tanh_push20 $ALL
$M sdfrbpq_sce_hold_d0,sdfrbpq_sce_hold_d1,sdfbbp_sce_hold_d0,sdfbbp_sce_hold_d1 base 00,03,11,13,22,30,31,33
} > "$CSV"
# the kit's value as the run sees it: push-out and internal nodes at the kit's separation
$M lgcp_setup_rise,lgcp_hold_rise base,tanh_both $C4 probe > "$OUT/constraints_vs_kit_probe.csv"
$M dfrbp_hold_rise base 00,30 probe >> "$OUT/constraints_vs_kit_probe.csv"

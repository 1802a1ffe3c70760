#!/bin/sh
# The runs of one bench share its folder under build/signoff, so each bench's crossings run
# one after another, and the benches side by side.
set -u
config=benches/crossings/crossings.toml
out=build/crossings
rm -rf $out
mkdir -p $out

run() {
    bench=$1
    label=$2
    shift 2
    signoff sim $config $bench "$@" >$out/${bench}_$label.log 2>&1
    echo "$bench $label exit $?" >>$out/status.txt
}

hot() {
    run $1 ss_1v08_105c --corner slow --at temp=105 $2
    run $1 ff_1v08_105c --corner fast --at vdd=1.08 $2
}

cold_and_passives() {
    run $1 ff_1v32_m40c --corner fast --at temp=-40 $2
    run $1 tt_passives_wcs --corner typ_passives_wcs $2
    run $1 tt_passives_bcs --corner typ_passives_bcs $2
}

for bench in slice_step track_hold converter_short; do
    (hot $bench ""; cold_and_passives $bench "") &
done
(hot trim "--samples 2"; cold_and_passives trim "--samples 2") &
hot wake "" &
wait
cat $out/status.txt
grep -h "^row\|^[a-z_]* [a-z_]*:" $out/*.log

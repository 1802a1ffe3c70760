#!/bin/sh
# The runs of one chain share a configuration, whose folder under build/signoff each run empties, so
# a chain runs its crossings one after another and the chains go side by side. The array-loaded
# track-and-hold takes about 13 minutes a crossing, so its crossings run as two chains.
set -u
config=benches/crossings/crossings.toml
out=build/crossings
rm -rf $out
mkdir -p $out/config

run() {
    chain=$1
    bench=$2
    label=$3
    shift 3
    own=$out/config/$chain.toml
    printf 'include = "%s"\n' $config >$own
    signoff sim $own $bench "$@" >$out/${bench}_$label.log 2>&1
    echo "$bench $label exit $?" >>$out/status.txt
}

hot() {
    run $1 $2 ss_1v08_105c --corner slow --at temp=105 $3
    run $1 $2 ff_1v08_105c --corner fast --at vdd=1.08 $3
}

cold_and_passives() {
    run $1 $2 ff_1v32_m40c --corner fast --at temp=-40 $3
    run $1 $2 tt_passives_wcs --corner typ_passives_wcs $3
    run $1 $2 tt_passives_bcs --corner typ_passives_bcs $3
}

hot track_hold_hot track_hold "" &
cold_and_passives track_hold_cold track_hold "" &
for bench in slice_step converter_short; do
    (hot $bench $bench ""; cold_and_passives $bench $bench "") &
done
(hot trim trim "--samples 2"; cold_and_passives trim trim "--samples 2") &
hot wake wake "" &
wait
cat $out/status.txt
grep -h "^row\|^[a-z_]* [a-z_0-9]*:" $out/*.log

#!/bin/sh
# Each run gets a configuration of its own, which only includes the crossings, since signoff empties
# a configuration's folder for each bench it runs. So every run can go side by side.
set -u
config=benches/crossings/crossings.toml
out=build/crossings
rm -rf $out
mkdir -p $out/config

run() {
    bench=$1
    label=$2
    shift 2
    own=$out/config/${bench}_$label.toml
    printf 'include = "%s"\n' $config >$own
    signoff sim $own $bench "$@" >$out/${bench}_$label.log 2>&1
    echo "$bench $label exit $?" >>$out/status.txt
}

crossings() {
    run $1 ss_1v08_105c --corner slow --at temp=105 $2 &
    run $1 ff_1v08_105c --corner fast --at vdd=1.08 $2 &
    if [ "$1" != wake ]; then
        run $1 ff_1v32_m40c --corner fast --at temp=-40 $2 &
        run $1 tt_passives_wcs --corner typ_passives_wcs $2 &
        run $1 tt_passives_bcs --corner typ_passives_bcs $2 &
    fi
}

for bench in track_hold slice_step converter_short wake; do
    crossings $bench ""
done
crossings trim "--samples 2"
wait
cat $out/status.txt
grep -h "^row\|^[a-z_]* [a-z_0-9]*:" $out/*.log

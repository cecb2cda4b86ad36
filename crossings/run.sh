#!/usr/bin/env bash
# Runs the crossings once, outside CI: each block's shortest bench at the four crossings of the
# crossings configuration, the load bench at ff_caphigh_hot for the efficiency row, and the
# function bench at 0 and 70 C for each process corner (tt_cold, tt_hot, slow_cold, ss_hot,
# ff_cold, fast_hot).
# Every run keeps its folder under build/crossings; the last line of each log is its figures.
set -u
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p "$out"
jobs=${JOBS:-4}

cases=()
for corner in ss_caplow_cold ff_caphigh_hot ff_hot_low_vin ss_cold_high_vin; do
	for bench in devices clkgen pump ota trim loss; do
		cases+=("crossings/crossings.toml $bench --corner $corner --samples 0")
	done
done
# the strongest pump, with high capacitors, meets the largest loss, at 70 C
cases+=("crossings/crossings.toml load --corner ff_caphigh_hot --at vdd=0.5 --samples 0")
for corner in tt_cold tt_hot slow_cold ss_hot ff_cold fast_hot; do
	cases+=("crossings/crossings.toml function --corner $corner --at iload=1u --samples 0")
done

run_case() {
	local name
	name=$(echo "$1" | tr ' =/' '___' | sed 's/crossings_crossings.toml_//; s/--//g')
	# shellcheck disable=SC2086
	signoff sim $1 --out "$out/$name" > "$out/$name.log" 2>&1
	echo "$name: exit $?: $(grep -v '^Not a sign-off' "$out/$name.log" | grep -m1 ': .*=' || tail -n 1 "$out/$name.log")"
	grep '^row efficiency,' "$out/$name.log" | sed "s/^/$name: /"
}
export -f run_case
export out
printf '%s\n' "${cases[@]}" | xargs -P "$jobs" -I{} bash -c 'run_case "$@"' _ {}

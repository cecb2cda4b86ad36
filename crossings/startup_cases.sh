#!/usr/bin/env bash
# Runs the slow cell ramp of 3 ms and the shadow that takes the cell to 0.25 V and back, at each CI
# corner and the ramp also at ff, 70 C, VIN 0.45 V, outside CI; each run keeps its folder under build/startup_cases, and the first line of
# each log is its figures.
set -u
cd "$(dirname "$0")/.."
out=build/startup_cases
mkdir -p "$out"
jobs=${JOBS:-6}

cases=()
for corner in tt slow_cold fast_hot; do
	cases+=("ramp3m_$corner crossings/crossings.toml ramp_long --corner $corner --at ramp=3m --at iload=1u --samples 0")
	cases+=("sag_$corner crossings/crossings.toml sag --corner $corner --at iload=1u --samples 0")
done
# the crossing ff, 70 C at the lowest cell voltage, where leakage holds the start-up doubler's rail lowest
cases+=("ramp3m_ff_hot_low_vin crossings/crossings.toml ramp_long --corner ff_hot_low_vin --at ramp=3m --at iload=1u --samples 0")

run_case() {
	local name=$1
	shift
	# shellcheck disable=SC2068
	signoff sim $@ --out "$out/$name" > "$out/$name.log" 2>&1
	echo "$name: exit $?: $(head -n 1 "$out/$name.log")"
}
export -f run_case
export out
printf '%s\n' "${cases[@]}" | xargs -P "$jobs" -I{} bash -c 'run_case $@' _ {}

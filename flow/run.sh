#!/usr/bin/env bash
# Test logic through the stock OpenROAD flow
set -euo pipefail

# Print figures from the route log and the slack report
read_figures() {
  local route_log=$1 slack_report=$2 violations slack
  for file in "$route_log" "$slack_report"; do
    if [ ! -s "$file" ]; then
      echo "flow: missing report $file" >&2
      return 1
    fi
  done

  violations=$(awk '
    function fail(message) { print "flow: " message > "/dev/stderr"; failed = 1; exit 1 }
    /Number of violations = / {
      value = $NF
      sub(/\.$/, "", value)
      if (value !~ /^[0-9]+$/) fail("unparsed line: " $0)
      route = value
      route_seen = 1
    }
    /ANT-0002\] Found .* net violations/ {
      if ($4 !~ /^[0-9]+$/) fail("unparsed line: " $0)
      antenna = $4
      antenna_seen = 1
    }
    END {
      if (failed) exit 1
      if (!route_seen) fail("no detailed route count in " FILENAME)
      if (!antenna_seen) fail("no antenna count in " FILENAME)
      printf "violations = %d\n", route + antenna
    }
  ' "$route_log")

  # An unconstrained design reads as an infinite slack, which is no result
  slack=$(awk '
    function fail(message) { print "flow: " message > "/dev/stderr"; failed = 1; exit 1 }
    NF == 0 { next }
    NF != 3 || $1 !~ /^(setup|hold)$/ || $2 !~ /^(slow|fast)$/ { fail("unparsed line: " $0) }
    $3 !~ /^-?[0-9]+(\.[0-9]+)?$/ { fail("unparsed slack: " $0) }
    $3 > 100 || $3 < -100 { fail("no timed path: " $0) }
    {
      key = $1 " " $2
      if (key in slack) fail("repeated line: " $0)
      slack[key] = $3 + 0
    }
    END {
      if (failed) exit 1
      split("setup slow,setup fast,hold slow,hold fast", keys, ",")
      for (i = 1; i <= 4; i++)
        if (!(keys[i] in slack)) fail("no " keys[i] " slack in " FILENAME)
      setup = slack["setup slow"] < slack["setup fast"] ? slack["setup slow"] : slack["setup fast"]
      hold = slack["hold slow"] < slack["hold fast"] ? slack["hold slow"] : slack["hold fast"]
      printf "setup_slack_ns = %.4f\nhold_slack_ns = %.4f\n", setup, hold
      for (i = 1; i <= 4; i++) {
        split(keys[i], part, " ")
        printf "%s_slack_%s_ns = %.4f\n", part[1], part[2], slack[keys[i]]
      }
    }
  ' "$slack_report")

  printf '%s\n' "$violations" "$slack"
}

if [ "${1:-}" = "--read" ]; then
  read_figures "$2" "$3"
  exit
fi

# Set up the run folder
: "${FLOW_HOME:?FLOW_HOME is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow/run}
mkdir -p "$run"
run=$(cd "$run" && pwd)
work=$run/work
rm -rf "$work"
mkdir -p "$work"
shopt -s nullglob
sources=("$root"/rtl/*.sv)
if [ ${#sources[@]} -eq 0 ]; then
  echo "flow: no SystemVerilog sources in $root/rtl" >&2
  exit 1
fi
echo "flow: ${#sources[@]} sources, run folder $run"

# Run the stages
make_args=(-C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  start=$SECONDS
  if ! make "${make_args[@]}" "$stage" > "$run/$stage.log" 2>&1; then
    tail -n 20 "$run/$stage.log" >&2
    echo "flow: $stage failed, see $run/$stage.log" >&2
    exit 1
  fi
  echo "flow: $stage done in $((SECONDS - start)) s"
done

# Time both corners on the final layout
# Both corners take the flow's own extraction, as its final report does.
results=$work/results/ihp-sg13g2/ulurx_test/base
logs=$work/logs/ihp-sg13g2/ulurx_test/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
echo "flow: slack at the slow and fast corners"
cat > "$work/slack.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set report [open $work/slack.rpt w]
foreach corner {slow fast} {
  puts \$report "setup \$corner [format %.4f [worst_slack -max -corner \$corner]]"
  puts \$report "hold \$corner [format %.4f [worst_slack -min -corner \$corner]]"
}
close \$report
EOF
if ! openroad -no_init -no_splash -exit "$work/slack.tcl" > "$run/slack.log" 2>&1; then
  tail -n 20 "$run/slack.log" >&2
  echo "flow: timing failed, see $run/slack.log" >&2
  exit 1
fi

# Print the run time and the figures
times > "$run/cpu_time.txt"
echo "flow: done in $SECONDS s, CPU time of all steps (user, system) $(tail -n 1 "$run/cpu_time.txt")"
read_figures "$logs/5_2_route.log" "$work/slack.rpt"

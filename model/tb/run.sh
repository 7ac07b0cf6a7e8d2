#!/usr/bin/env bash
# Model bench runs
set -uo pipefail
cd "$(dirname "$0")/../.."

BUILD=build/model
MODEL=model/por_model.sv
BENCH="model/tb/por_probe.sv model/tb/por_model_tb.sv"
RAMP=model/tb/por_model_ramp.sv
failed=0
mkdir -p "$BUILD"

for tool in iverilog vvp verilator awk; do
  if ! command -v "$tool" >/dev/null; then
    echo "model-test: missing tool: $tool" >&2
    exit 1
  fi
done

# Run a bench and check its exit status and its pass line
# A bench that stops before its last case can still exit 0, so the pass line is required as well.
run_bench() {
  local name=$1
  shift
  "$@" 2>&1 | tee "$BUILD/$name.log"
  local status=${PIPESTATUS[0]}
  if [ "$status" -ne 0 ]; then
    echo "model-test: $name exited with status $status" >&2
    return 1
  fi
  if ! grep -qx "por_model_tb: PASS" "$BUILD/$name.log"; then
    echo "model-test: $name printed no pass line" >&2
    return 1
  fi
}

# Run the ramp bench with overrides and check its two figures
run_ramp() {
  local name=$1 release_vdd=$2 release_time=$3
  shift 3
  iverilog -g2012 -Wall "$@" -o "$BUILD/$name.vvp" $MODEL $RAMP || return 1
  vvp -n "$BUILD/$name.vvp" 2>&1 | tee "$BUILD/$name.log"
  if [ "${PIPESTATUS[0]}" -ne 0 ]; then
    echo "model-test: $name exited with an error" >&2
    return 1
  fi
  awk -v vdd="$release_vdd" -v at="$release_time" '
    function off(value, expected, tolerance) {
      return value - expected > tolerance || expected - value > tolerance
    }
    $1 == "release_vdd" && $2 == "=" { vdd_lines++; vdd_value = $3 }
    $1 == "release_time" && $2 == "=" { time_lines++; time_value = $3 }
    END {
      if (vdd_lines != 1 || time_lines != 1) {
        print "model-test: expected one release_vdd and one release_time line" > "/dev/stderr"; exit 1
      }
      if (off(vdd_value, vdd, 2e-3) || off(time_value, at, 2e-9)) {
        printf "model-test: release at %s s and %s V, expected %s s and %s V\n",
          time_value, vdd_value, at, vdd > "/dev/stderr"; exit 1
      }
    }' "$BUILD/$name.log"
}

# Build and run the bench in Icarus
echo "== model bench in Icarus"
if iverilog -g2012 -Wall -o "$BUILD/por_model_tb.vvp" $MODEL $BENCH; then
  run_bench icarus vvp -n "$BUILD/por_model_tb.vvp" || failed=$((failed + 1))
else
  echo "model-test: Icarus build failed" >&2
  failed=$((failed + 1))
fi

# Build and run the bench in Verilator
echo "== model bench in Verilator"
if verilator --binary --timing --sched-zero-delay -Wall -j 2 --Mdir "$BUILD/verilator" \
  --top-module por_model_tb -o por_model_tb $MODEL $BENCH > "$BUILD/verilator_build.log" 2>&1; then
  run_bench verilator "$BUILD/verilator/por_model_tb" || failed=$((failed + 1))
else
  cat "$BUILD/verilator_build.log"
  echo "model-test: Verilator build failed" >&2
  failed=$((failed + 1))
fi

# Check the ramp bench with its defaults at 1 V/us
# The release falls 740 ns after the trip at 2.15 V, at 2.89 us and 2.89 V.
echo "== ramp bench, defaults at 1 V/us"
run_ramp ramp_defaults 2.89 2.89e-6 -Ppor_model_ramp.slew=1e6 || failed=$((failed + 1))

# Check the ramp bench with overrides
# vth = 2.0 V and t_rel = 1 us at 1 V/us release at 3.0 us and 3.0 V.
echo "== ramp bench, vth 2.0 V and t_rel 1 us at 1 V/us"
run_ramp ramp_override 3.0 3.0e-6 -Ppor_model_ramp.vth=2.0 -Ppor_model_ramp.t_rel=1e-6 \
  -Ppor_model_ramp.slew=1e6 || failed=$((failed + 1))

# Check the ramp bench with brown-out overrides
# A power-up never falls below v_bod after the release, so the release stays at 2.89 V.
echo "== ramp bench, v_bod 1.9 V and t_bod 40 us at 1 V/us"
run_ramp ramp_brown_out 2.89 2.89e-6 -Ppor_model_ramp.v_bod=1.9 -Ppor_model_ramp.t_bod=40e-6 \
  -Ppor_model_ramp.slew=1e6 || failed=$((failed + 1))

# Check that a ramp that never reaches vth fails
echo "== ramp bench, vth above the final supply"
if run_ramp ramp_none 0 0 -Ppor_model_ramp.vth=3.5 2>/dev/null; then
  echo "model-test: the ramp bench passed without a release" >&2
  failed=$((failed + 1))
elif grep -q "^release_" "$BUILD/ramp_none.log"; then
  echo "model-test: the ramp bench printed a release without one" >&2
  failed=$((failed + 1))
fi

if [ "$failed" -ne 0 ]; then
  echo "model-test: FAIL, $failed steps failed" >&2
  exit 1
fi
echo "model-test: pass"

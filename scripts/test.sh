#!/usr/bin/env bash
# Project checks run by make test
set -euo pipefail
cd "$(dirname "$0")/.."

started=$(date +%s)
stage() {
  local name=$1
  shift
  local begin=$(date +%s)
  echo "== $name"
  "$@"
  echo "== $name took $(( $(date +%s) - begin )) s"
}

# Build the table slices that the tests read: the pair's device at one length at tt and at the ss corner
# that derive reads, and both devices at every length at tt on a coarse drain axis
build_lut_slice() {
  build/venv/bin/skilta lut --dev pfet_g5v0d10v5 --L 1 --corners tt,ss --out build/lut-slice
  build/venv/bin/skilta lut --dev nfet_g5v0d10v5,pfet_g5v0d10v5 --L 1,2,4 --corners tt --vds-step 0.3 --out build/lut-lengths
}

# Print the budget chain of the thesis case and of the block, whose table the slice holds
run_derive() {
  build/venv/bin/skilta derive tests/cases/derive_thesis.toml --n 1.45
  make derive TABLES=build/lut-slice
}

# Check the committed netlists against a fresh render
check_netlist() {
  rm -rf build/rendered
  python3 scripts/render_netlist.py designs/chargeamp/sizes.json build/rendered
  local file
  for file in build/rendered/*.spice; do
    if ! cmp -s "$file" "designs/chargeamp/${file##*/}"; then
      diff "$file" "designs/chargeamp/${file##*/}" || true
      echo "designs/chargeamp/${file##*/} is not the render of sizes.json; run make netlist and commit it"
      return 1
    fi
  done
}

# Run the sign-off and accept only OPEN or PASS
run_signoff() {
  signoff run signoff/chargeamp.toml -v 2>&1 | tee build/signoff_run.txt
  local verdict
  verdict=$(tail -n 1 build/signoff_run.txt)
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "verdict: $verdict" ;;
    *) echo "verdict: $verdict"; return 1 ;;
  esac
}

echo "cores: $(nproc)"
mkdir -p build
stage "python environment" make venv
stage "lut slice" build_lut_slice
stage "derive" run_derive
stage "netlist" check_netlist
stage "layout" make layout
stage "signoff" run_signoff
stage "signoff times" python3 scripts/signoff_times.py build/signoff/chargeamp
stage "pytest" build/venv/bin/pytest -v tests
echo "== all stages took $(( $(date +%s) - started )) s"

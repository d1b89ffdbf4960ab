#!/usr/bin/env bash
# Kit median of each study setting
#
# Characterises the built cells on each setting's netlists, on the kit's grid
# with no refinement, and has signoff's reference check compare the tables
# with the kit's. The merged library in build/lib/tt is restored afterwards.
set -euo pipefail
cd "$(dirname "$0")/.."

jobs="${JOBS:-$(nproc)}"
cells=("$@")
[ ${#cells[@]} -gt 0 ] || { echo "usage: $0 CELL..." >&2; exit 2; }
vorcc="${VORCC:-build/cmake/vorcc}"
library=build/lib/tt/vorcc_tt_025C_1v80.lib
saved=build/study/saved-library.lib
mkdir -p build/study "$(dirname "$library")"
[ -f "$library" ] && cp "$library" "$saved"
restore() { if [ -f "$saved" ]; then cp "$saved" "$library"; else rm -f "$library"; fi; }
trap restore EXIT

settings=(default $(ls build/extracted/study))
for setting in "${settings[@]}"; do
  netlists=build/extracted/study/$setting
  [ "$setting" = default ] && netlists=build/extracted
  out=build/study/$setting
  echo "study: $setting"
  "$vorcc" characterise --kit-grid-only --jobs "$jobs" --header build/header/tt.json --netlists "$netlists" \
    --out "$out/cells" --results "$out/results" "${cells[@]}"

  # Merge and compare with the kit
  { "$vorcc" libheader --header build/header/tt.json --name vorcc_tt_025C_1v80
    for cell in "${cells[@]}"; do cat "$out/cells/$cell.lib"; done
    echo "}"; } > "$library"
  # A median over the bound makes signoff exit 1, which is expected here; a missing figure is not
  rm -f build/signoff/vorcc/models/reference.tt.csv
  signoff run signoff/vorcc.toml --only reference > "$out/signoff.txt" 2>&1 || true
  grep -q "reference" "$out/signoff.txt" || { cat "$out/signoff.txt"; echo "study: no reference figure for $setting" >&2; exit 1; }
  "$vorcc" report kit-median --signoff build/signoff/vorcc --out "$out/kit_median.json"
  cat "$out/kit_median.json"
done

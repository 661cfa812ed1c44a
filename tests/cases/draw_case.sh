#!/usr/bin/env bash
# Redraw sc16_dpfa_1 with one draw-script case in a copy of the project, then sign off the drawn views there
# usage: tests/cases/draw_case.sh tests/cases/draw_sum_stub.patch [folder]
set -euo pipefail

case_patch=$(realpath "$1")
root=$(cd "$(dirname "$0")/../.." && pwd)
copy=${2:-$(mktemp -d -t sc16-case.XXXXXX)}
mkdir -p "$copy"

cd "$root"
git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t "$copy"
cd "$copy"
patch -p1 --no-backup-if-mismatch < "$case_patch"

# the committed layout and abstract follow the patched script, as after a real edit
make draw views all
signoff run signoff/sc16.toml --only drc,abutment,lvs,pex,lef,original,rebuilt
echo "copy: $copy"

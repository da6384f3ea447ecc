#!/usr/bin/env bash
# ============================================================================
# sizing_study.sh -- simulated trip ratios against eq. 1 and eq. 2
# ============================================================================
set -euo pipefail

cd "$(dirname "$0")/.."

study_dir=build/study

python3 benches/sizing_study.py test
python3 benches/sizing_study.py simulate "$study_dir"
python3 benches/sizing_study.py report "$study_dir"

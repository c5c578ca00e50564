#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

python3 -m pytest -q tests
tests_status=$?

status=0
echo "Open items (signoff/pending):"
sed "s/^/  /" signoff/pending || status=1

for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    signoff run "$config" || status=1
done

[ "$tests_status" -eq 0 ] || status=1
exit "$status"

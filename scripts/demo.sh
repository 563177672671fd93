#!/usr/bin/env bash
# the convert bench at typ, its log followed so that each deck's codes show as it ends
set -u
out=build/demo
log=$out/spec/convert/typ/command.log
rm -rf "$out"
mkdir -p "$out"
signoff sim signoff/echelon_eye.toml convert --corner typ --out "$out" > build/demo.log 2>&1 &
pid=$!

while kill -0 "$pid" 2> /dev/null && [ ! -f "$log" ]; do
  sleep 2
done
[ -f "$log" ] && tail -n +1 -f --pid="$pid" "$log"

wait "$pid"
status=$?
cat build/demo.log
exit "$status"

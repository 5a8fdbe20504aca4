#!/usr/bin/env bash
# Each block's shortest bench once at every crossed corner of bench/crossings.toml.
set -euo pipefail

config=bench/crossings.toml
out=build/crossings
corners=ff_hot_low,ss_hot_low,ss_cold_rclow,ff_hot_rchigh,sf,fs
jobs=${JOBS:-$(nproc)}
mkdir -p "$out"

# BLOCK BENCHES
# startup: VCO and bias; coverage: VCO, varactor and tune_hold; lockrange: buffer,
# ILFD and first CML stage; powerdown: every block and the logic with enable low.
status=0
signoff sim "$config" startup coverage lockrange powerdown --corner "$corners" --samples 0 \
  -j "$jobs" --out "$out/blocks" >"$out/blocks.log" 2>&1 || status=$?

# WHOLE MACRO
# The CML chain and cml_to_cmos run fastest at band 15.
signoff sim "$config" wake --corner "$corners" --at band=15 \
  -j "$jobs" --out "$out/wake" >"$out/wake.log" 2>&1 || status=$?

# MODEL AT HOT, LOW SUPPLY
# The search margin where the held level sits furthest from mid-span. The
# model bench takes the lock time and lock edges of the locked corner of the
# same process there.
signoff sim "$config" model --corner ff_hot_low,ss_hot_low --samples 0 \
  -j "$jobs" --out "$out/model" >"$out/model.log" 2>&1 || status=$?

cat "$out/blocks.log" "$out/wake.log" "$out/model.log"
exit $status

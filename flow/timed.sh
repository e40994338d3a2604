#!/usr/bin/env bash
# make's SHELL (Makefile): runs one recipe with bash and records its wall and CPU seconds (user + system of every
# process it started) in $GC_TIME_DIR/<target>.json, the records of the stage table (tests/stage_table.py).
# make exports the recipe's target as GC_TARGET; $(shell ...) calls have none and are not recorded.
t=${GC_TARGET:-}
if [ -z "$t" ] || [ -z "${GC_TIME_DIR:-}" ]; then exec /bin/bash "$@"; fi
s=$(date +%s.%N)
/bin/bash "$@"
rc=$?
e=$(date +%s.%N)
mkdir -p "$GC_TIME_DIR"
rel=${t#"${GC_TOP:-$PWD}/"}
f="$GC_TIME_DIR/$(printf '%s' "$rel" | tr '/' '%').json"
# `times` in this shell (never in a pipe or subshell): its second line is the children's user and system time
times > "$f.times"
{ read -r _; read -r cu cs; } < "$f.times"
# "1m2.500s" -> seconds; awk for the arithmetic (a bare Debian has it, not bc)
awk -v t="$rel" -v s="$s" -v e="$e" -v cu="$cu" -v cs="$cs" -v rc="$rc" 'function sec(x,  m) {
    m = index(x, "m"); return substr(x, 1, m - 1) * 60 + substr(x, m + 1, length(x) - m - 1) }
  BEGIN { printf "{\"target\": \"%s\", \"start\": %.3f, \"end\": %.3f, \"wall\": %.3f, \"cpu\": %.3f, \"rc\": %d}\n",
          t, s, e, e - s, sec(cu) + sec(cs), rc }' > "$f.tmp" && mv "$f.tmp" "$f"
rm -f "$f.times"
exit $rc

#!/bin/sh
# Rewrites the ngspice outputs in this folder from the decks beside them.
set -e
cd "$(dirname "$0")"
ngspice -b ladder.cir > ladder.log 2>&1
ngspice -b tone.cir > tone.log 2>&1
ngspice -b noise.cir > noise.log 2>&1
rm -f tone.log noise.log

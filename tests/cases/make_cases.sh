#!/bin/sh
# Rewrites the ngspice outputs in this folder from the decks beside them.
set -e
cd "$(dirname "$0")"
ngspice -b ladder.cir > ladder.log 2>&1
ngspice -b tone.cir > tone.log 2>&1
ngspice -b noise.cir > noise.log 2>&1
ngspice -b floating_op.cir > floating_op.log 2>&1
ngspice -b settled_op.cir > settled_op.log 2>&1
rm -f tone.log noise.log

# sparam_run.log is the ngspice log (run.log) of `signoff sim signoff/towlna.toml sparam --corner tt
# --samples 0`, copied from its run folder, with gmin stepping that converged.

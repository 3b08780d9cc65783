# Flow results in the installed flow

## Failure

The first run of the sequencer flow script, given build/flow as its work
folder, finished without an error but left no results under build/. The
logs, reports, results and objects were all written to build/flow inside the
installed ORFS tree.

## Cause

The script runs make with -C $FLOW_HOME, so make and every step that it starts
work in the installed flow's folder. ORFS takes WORK_HOME as given and does
not resolve it against the caller's folder, so a relative WORK_HOME names a
folder inside $FLOW_HOME.

## Fix

The script turns its work folder into an absolute path (realpath -m) before
it calls make. The stray folder was moved back under build/, and a rerun
wrote only under build/flow, with $FLOW_HOME unchanged.

# Sequencer flow: the parent make's flags

## What was seen

`flow/run.py` passed by hand and under `signoff sim`, but in the whole `.ci/run` on commit 58087cc it stopped in
the floorplan: "No rule to make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc". The three flow rows
then had no value and the logeven configuration failed.

## Cause

`make test` runs the configurations from a make started with `-j 2 --output-sync=target`. signoff passes its
environment on to the bench's command, so the flow's own make inherited MAKEFLAGS and MAKELEVEL, and with them
the parent's jobs and output sync. Run by hand with `MAKEFLAGS=" -j2 --output-sync=target" MAKELEVEL=2`, the
script failed the same way.

## Fix

The script drops MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES from the tools' environment
(`flow_environment`, with a test). With the same variables set, and from a make with `-j 2 --output-sync=target`
around `signoff sim`, the flow reads 0 violations, 1.658 ns of setup slack at the slow corner and 0.216 ns of
hold slack at the fast corner.

# Kit PCells that fail quietly in a layout script

## What was seen
The first run of layout/input_stage.py printed a Python traceback from the kit's
via_stack code for every via, finished anyway and wrote a GDS with every via cell empty, which would have
shown up only later as opens in LVS. Once the vias were fixed, the first
`signoff run signoff/input_stage.toml` failed DRC with 256 errors of
via1_drw_Offgrid, all on the Via1 rows over the supply sides of the rings.

## Cause
KLayout hands PCell parameters over as given. The MOS PCells parse sizes from
strings ('5u', and ng as '4'), but via_stack compares its row and column counts
with integers and raises on a string. A PCell whose code raises comes back as an
empty cell, and KLayout carries on. The off-grid vias came from spreading the
vias evenly along the ring, which put their centres between grid points of
5 nm, where the kit's deck wants every edge.

## Fix
The script passes sizes as strings and counts as integers, and it stops with an
error when a PCell variant comes back empty, so `make layout` fails instead of
writing a layout without its vias. Every box edge and every instance origin is
snapped to the 5 nm grid. The next run of `signoff run signoff/input_stage.toml`
gave 0 DRC errors.

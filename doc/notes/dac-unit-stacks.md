# DAC units: one instance each was too slow to simulate

## What was seen
The first replica DAC drew every unit (127 of the bits, 32 of the reference and
a half unit) as its own stack of ten 0.5u x 10u devices, 1610 devices in all,
so that each unit drew its own width mismatch: the kit draws width mismatch
once an instance and does not scale it with m. With that array one operating
point of the whole amplifier took about 45 s (some 3450 iterations of gmin
stepping at 13 ms each), a trim-bench sample over 11 minutes, and three
calibration transients at tt ran 18 minutes side by side, one of them stopping
with "timestep too small". Twenty samples at three corners could not run in
the half hour that CI has on eight cores.

## Cause
Each PSP device costs the same to evaluate whatever its width, so the time of
every analysis grew with the 1610 unit devices; with the operating points
failing Newton from 0 V (see operating-point-guesses), every analysis paid
thousands of iterations for them.

## Fix
A bit of 2^k units is now one stack of ten devices of 2^k fingers each (w =
2^k x 0.5u, ng = 2^k), typed out by xschem/trim_dac.py; the reference is one
stack of 32 fingers and the half unit one stack of twenty single fingers. The
array has 116 devices. The kit draws threshold and mobility mismatch by area,
so those terms are the same as for separate units; the width term of a wide
instance is smaller than that of 2^k separate ones.

The carry was run on the cells alone both ways, at tt with the ideal
reference sink of benches/dac_carry.sp:

- one instance a unit (the array above, not committed): carry sigma 0.0431
  step over 100 samples (-0.110 to +0.124), unit 12.03 nA;
  `signoff sim signoff/dactrimopamp.toml dac_carry --corner tt --samples 100`
- one stack a bit, as committed: carry sigma 0.0444 step over 200 samples
  (-0.161 to +0.096), unit 12.03 nA; the same command with `--samples 200`.

Within the sampling error of 100 and 200 samples (about 7 % and 5 % of sigma)
the two agree, so the width term was small next to the threshold term here and
the drawn array stands for separate units; both are under 0.05 step. With the
guesses of benches/nodesets.inc a trim-bench sample now takes about 36 s.

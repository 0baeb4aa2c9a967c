# Start-up bench from 0 V

The startup bench simulates the whole IP with its logic from supplies at 0 V,
with no initial guesses, in one transient of 500 us. dvdd ramps over 20 us,
then avdd over the next 20 us; the clock starts at 25 us, and en and ibias
(1 uA behind 100 MOhm) rise at 50 us. Once the second decision has begun, en
falls and avdd and ibias go away while dvdd stays; en rises again at 130 us,
avdd returns 200 us later and ibias once it is good, and that search runs to
ready. Three problems were met on the way.

## Time step too small during the supply ramps
With both supplies ramped together over 20 us, the transient stopped with
"Timestep too small ... cause unrecorded" at 9.6 us at tt (avdd 1.58 V,
dvdd 0.58 V) and at 12.9 us at slow. At that moment the nine level_up latches,
whose cross-coupled pairs had risen with avdd while their inputs were not yet
defined, all flip together as the input inverters on dvdd start to work. The
input bridges of the logic were not the cause: the failure stayed with them
removed. A 1 TOhm shunt on every node and `chgtol=1e-16` together carried the
transient through at tt, with steps of 20 or 100 ns and dvdd ramps of 10 to
25 us, but it failed again at slow (startup bench on commit 6c9d08d), so that
was no fix.

The bench now raises dvdd first and avdd after it, the order of a
microcontroller whose analog supply is switched on its own, which the late
case also uses. The latches then have their inputs when avdd rises, and all
three corners run through without the shunt or the tighter charge tolerance.
The shunt is left out on purpose: it moved the final unit current by 0.1 %
(12.276 against 12.261 nA at tt), and a start-up bench should not offer the
reference a leakage path that the circuit does not have.

## The logic cannot be simulated twice in one run
The late case was first a second transient after `alterparam` and `reset`.
ngspice reloaded the circuit, but d_cosim refused to start the logic again
("This VVP simulation has already run and can not be reused"), so the second
run had no logic. Both cases are therefore one transient, the late one after
avdd has been removed.

## Code changes kick the unit current
Measured on every time point, the unit current of the start-up last left its
1 % band at 64 us at tt, 34 us after en. The current was within 0.5 % from
41 us on; what crossed the band was a spike of a few ns at 64 us, where the
first decision changes the code and the steering of the large units kicks vu.
These spikes come from the DAC's switching, not from the reference, and they
last far less than the 13 us that a decision integrates. The bench judges the
start-up from en to the second decision (trim5 rising, about 34 us after en),
requires the current there to be within 1 % of its final level, and gives the
last time it entered that band. The final level is taken in run, 5 to 15 us
after the late search has raised ready. A first form of the bench, which ran
the start-up case to ready and took its final level there, gave the same
current to five digits as the late search (12.276 nA at tt in both, with the
shunt described above, on the tree of commit ccdabbc while M8 and M9 of
level_down were still 0.4 um long).

## Results
`signoff sim signoff/dactrimopamp.toml startup --corner tt,slow,fast
--samples 0 -j 3` on commit ef310b9. The CPU time is that of the ngspice
process, sampled every 2 s.

| Figure | tt | slow | fast |
|---|---|---|---|
| reference_ready_us (en to the unit current within 1 %) | 10.0 | 9.0 | 11.9 |
| unit current, final | 12.26 nA | 14.46 nA | 9.86 nA |
| error at the second decision | 0.0016 % | 0.0001 % | 0.0003 % |
| ready_before_avdd | 0 | 0 | 0 |
| ready_after_avdd_us | 147 | 148 | 148 |
| late_code | 63 | 63 | 63 |
| CPU time of the run | 153 s | 151 s | 147 s |

The unit current is the channel current of the top device of the trim DAC's
LSB stack (one unit, gate on vu), read as an operating-point parameter of the
device, so the bench needs no element inside the cell.

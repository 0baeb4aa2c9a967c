# Summing stage dominated the untrimmed offset

## What was seen
The first circuit's untrimmed offset was 4.4 mV rms over the 60 trim-bench
samples (largest 9.6 mV), against a budget of 2.5 mV. The span's smallest
side, 14.07 mV at slow, was only 3.2 sigma away.

## Cause
A matched current source of transconductance gm adds sigma(dVt) x gm / gm1 at
the input. The folding sources MN9/MN10 (2u/2u, m=30, 30 uA, gm 335 uS) gave
3.1 mV and the top mirror MP5/MP6 (20u/1u) 2.6 mV, with gm1 = 96 uS. At a
fixed Vdsat the product of gm and sigma(dVt) falls as 1/L, and width changes
neither, so the fix is length.

## Fix
MN9/MN10 became 160u/8u (Vdsat 0.19 V at fast) and MP5/MP6 100u/4u, which puts
them at 0.87 and 0.62 mV at the input. They can no longer share the 2 um ibias
line, so the summing stage has its own 8 um diode MNF fed with 3 uA. The
offset bench on 20 samples at tt then gave 1.35 mV rms, largest 3.6 mV
(`signoff sim signoff/dactrimopamp.toml offset --corner tt --samples 20`, on
the netlists that the commit adding this note lands).

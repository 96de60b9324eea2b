# Design failures met

Each first cut that did not work, with its cause and its fix, newest last within each part.

## Measurement code (boathook/measure.py)

- `margins` could not wrap a sampling phase around the UI. Cause: the eye record did not carry
  its UI. Fix: `Eye.ui`, set by `eye()`; `margins` refuses an eye without it.
- The test's waveform builder repeated time points when an edge lasted a whole UI, which the
  reader's strictly-increasing time check refused. Fix: edges that touch share one breakpoint.
- A repeated-time garbled case wrote a time that went backwards instead, so repetition went
  untested; a mutation of the check showed it. Fix: the case repeats the previous row's time.
- A first lane comparison searched every shift of the received stream; at a large shift only a
  few bits overlap, so an error-free sliver could beat the true alignment and hide errors. Fix:
  the shift is bounded by the slice's latency (MAX_SHIFT = 96 bits) and at least 127 PRBS7 bits
  must be compared.

## Sizing tables (sizing/)

- fT first used the model's cgg alone, which leaves out the overlap capacitance: 0.76 fF against
  1.25 fF from the gate current of an .ac run (nfet, L 0.15, VGS 0.9 V, tt), so fT read about 60 %
  high. Fix: the overlap terms are added, and every run checks fT against the .ac gate current.
- The first table test required gm/ID to fall at every step of current density; the pfet's curve
  has a bump below about 1 uA/um. Fix: the fall is required above 1 uA/um, where blocks are sized.
- The first test compared fT at ss and ff at every VGS, but the hot slow corner leaks more at low
  VGS. Fix: compared at equal gm/ID (6, 8, 10) and at VGS 1.7 V.

## Channel (channel/)

- A skin-effect corner of 17 GHz (two skin depths in 1 um of copper) forced 0.37 nH/mm of
  internal inductance on an 80 Ohm/mm wire and read about 0.1 dB too little loss. Fix: the
  corner set from a solid wire's internal inductance (mu0/8pi): 127 GHz.
- Two skin branches fitted only to 25 GHz left one branch at 0 Ohm, which the ladder reader
  refused. Fix: one branch at 40 GHz, fitted to 50 GHz; zero branches are dropped.
- The channel tests first took 168 s: multi-threaded BLAS on a shared machine and a 1 ps step.
  Fix: single-threaded BLAS, a 2 ps step, the transfer evaluated to 60 GHz only; now 5 s.

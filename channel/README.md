# channel: the interposer route as an RLGC ladder

`gen.py` writes the four ladders below from the per-length model, reads each file back, solves it
by nodal analysis and compares it with the distributed line of the same R(f), L(f), G(f), C(f)
(telegrapher ABCD; for one wire also scikit-rf's `DistributedCircuit`, equal to 1e-9). The `.sp`
files are generated: change `gen.py` and run it again, never the files.

| file | subcircuit | what |
|---|---|---|
| `chan2_5mm.sp` | `chan2_5mm vp_in vn_in ap_in an_in vp_out vn_out ap_out an_out gnd` | data pair (victim) and aggressor pair, 5 mm, 20 sections |
| `chan2_8mm.sp` | `chan2_8mm ...` (same ports) | the same, 8 mm, 32 sections |
| `chan1_5mm.sp` | `chan1_5mm p_in n_in p_out n_out gnd` | one uncoupled pair (forwarded clock), 5 mm |
| `chan1_8mm.sp` | `chan1_8mm ...` (same ports) | the same, 8 mm |

ngspice reads a net named `gnd` as node 0, so the `gnd` port is the global ground whatever it is
wired to.

## Model, per wire and per mm

| quantity | value | source or reason |
|---|---|---|
| R (DC) | 80 Ω/mm | architecture |
| L (external) | 0.40 nH/mm | architecture (interposer wire over its return) |
| C (whole wire, real part at 1 GHz) | 0.130 pF/mm | architecture |
| coupling an–vp | 0.026 pF/mm (20 % of C) | architecture; wire order across the route `ap an \| vp vn` |
| intra-pair coupling | none | see below |
| skin effect | Z_int = R·√(1 + jf/fs), fs = 127 GHz | see below |
| dielectric loss | tan δ = 0.015 at 1 GHz, wideband Debye 10 MHz–1 THz | deposited interposer oxide, an effective value (assumed) |
| sections | 4 per mm, π form | 20 for 5 mm, 32 for 8 mm |

Capacitance: every wire has 0.13 pF/mm in all. A wire with a modelled neighbour (an, vp) has
0.104 pF/mm to ground and 0.026 pF/mm to that neighbour; the outer wires (ap, vn) and both clock
wires have all 0.13 pF/mm to ground, standing for the same share to a quiet wire or shield further
out, so both legs of each pair carry the same capacitance with the aggressor at rest. The coupling
capacitors are lossless; the dielectric model is on the ground part. No inductive coupling: ωL is
3 % of R at 1 GHz.

Intra-pair coupling: none as a separate element. The 0.13 pF/mm is taken as what each leg sees
with its partner driven in antiphase, so any coupling inside the pair is already in it; the
differential transfer is then exact, and the crosstalk from an into vp is not shared with vn,
which is the pessimistic side. The common mode sees the same 0.13 pF/mm (a true intra-pair
capacitance would lower it).

Skin effect: the causal form R·√(1 + jf/fs) has an internal inductance of R/(4π fs) at low
frequency. Setting it to the μ0/8π (0.05 nH/mm) of a solid wire gives fs = 2R/μ0 = 127 GHz. There
the skin depth is 0.19 µm and the copper section that gives 80 Ω/mm (0.215 µm² at 17.2 nΩ·m) is
about 2.8 skin depths across, so the corner agrees with "two skin depths across the wire". A 17 GHz
corner (two skin depths in 1 µm) would need a wire of about 10 Ω/mm; with 80 Ω/mm it would add
0.37 nH/mm of internal inductance and read about 0.1 dB less loss at 1 GHz. Below 5 GHz the skin effect
adds under 0.1 % to R.

Ladder branches (fitted by non-negative least squares, printed by `gen.py`): each series arm is
R, L_ext + 0.0457 nH/mm, and one parallel R–L branch (1.1 Ω/mm ∥ 0.0045 nH/mm, corner 40 GHz);
fit error to R·√(1 + jf/fs) + jωL_ext within 0.6 % from 0.1 to 50 GHz. Each shunt arm is
C∞ = 124.6 fF/mm and five series R–C branches with corners at 10 MHz, 100 MHz, 1 GHz, 10 GHz and
40 GHz (1.28, 2.89, 2.68, 2.43, 1.62 fF/mm); fit error 0.15 % from 1 MHz to 25 GHz; C at DC is
0.1355 pF/mm. No branch time constant is below 4 ps, so the ladder adds no stiff mode to a
transient.

## Figures

Loss: |H(0)|/|H(1 GHz)| in dB, H the far-end differential voltage over the differential voltage of
an ideal source at the near end, 150 fF pad at each end, far end 1 kΩ per leg to an AC-grounded Vcm
and 20 fF of slicer input per leg; the aggressor pair driven by an ideal source at zero and
terminated the same way. From `python3 channel/gen.py`:

| channel | H(0) | loss at 1 GHz, ladder | distributed line | crosstalk at 1 GHz |
|---|---|---|---|---|
| chan2_5mm | 0.714 | 1.960 dB | 1.956 dB | −30.2 dB |
| chan2_8mm | 0.610 | 5.213 dB | 5.208 dB | −29.9 dB |
| chan1_5mm | 0.714 | 1.945 dB | 1.940 dB | |
| chan1_8mm | 0.610 | 5.207 dB | 5.200 dB | |

Crosstalk: victim far-end differential voltage per differential volt of the aggressor's source.
An ngspice `.ac` of chan2_5mm and chan2_8mm with the same terminations gives 1.960 dB and
5.213 dB. `python3 channel/gen.py --plot` draws `doc/plots/channel_loss.png` (transfer and
crosstalk to 5 GHz, ladder and distributed line).

`tests/test_channel.py` runs ngspice once on chan1_5mm and chan2_5mm with a 500 ps pulse (20 ps
edges, rising from 100 ps; ideal source, terminations as above) and compares the far-end pulse with
an inverse FFT of the distributed line's transfer: peak within 2 % and its time within 10 ps for
the victim, 5 % and 10 ps for the aggressor's crosstalk pulse, whose negative lobe comes first
(an lies next to vp). Measured (ngspice ladder against line, per volt of source):

| pulse | ladder | distributed line |
|---|---|---|
| chan1_5mm | 0.7002 at 632 ps | 0.7010 at 636 ps |
| chan2_5mm victim | 0.6998 at 632 ps | 0.7004 at 634 ps |
| chan2_5mm crosstalk | −25.0 mV at 219 ps | −25.0 mV at 216 ps |

The 500 ps pulse nearly settles on this channel (H(0) = 0.714), so its peak sits at the pulse's
end; doubling R or C moves it by more than 6 %, three times the tolerance (checked in the test).

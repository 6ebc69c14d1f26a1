# Model's static phase short of the fitted loop's

Symptom: in the agree bench of the clean-clone CI run the model sat in lock at a static phase (DIV - REF at the PFD) of -1.9, -1.1 and -3.3 ps at tt, ss and ff, against about -5, -12.4 and -7 ps for the fitted loop from the same band and trim.

Cause: the model took the PFD and pump transfer at trim 8 into a source held at vdd/2 and scaled its offset at zero phase by the pump's current at the trim in use. The offset is mostly charge that does not scale with the current. With the filter on the pump and the ring's header on pbias, the five locks of the model bench give 1.16 fC less the line's gain times 9.8 ps at tt, and 1.21 fC less the gain times 12.6 ps at ss, each within 0.07 fC (failure note "Pump charge at zero phase offsets the low codes"). The DC mismatch of the pump adds under 0.02 fC. At the low trims that the loops use the lock therefore sits several picoseconds further from zero than the trim 8 offset scaled by the current gives.

Fix: benches/model/pfd.sp measures the transfer at the trim and vctrl of each target's lock, and the model makes every pulse pair's charge up to the measured line (offset and gain) at the trim and pump node voltage in use. In the agree bench run with a 200-cycle record after the phase step (AGREE_STEP=phase, AGREE_PHASE_CYCLES=200), the model and the fitted loop with the header on pbias settled at the static phases in the table below.

| Corner | Band, trim | Model (ps) | Fitted loop (ps) |
|---|---|---|---|
| tt | 5, 4 | -2.27 | -5.02 |
| ss | 2, 6 | -0.25 | +0.24 |
| ff | 12, 5 | -4.29 | -6.51 |

At tt the model's transfer was taken at trim 5, the rule's trim from the bench's ring points, and scaled to the model's trim 4. A transfer at trim 4 and the fitted loop's lock voltage (0.3519 V) puts the model at -2.75 ps. The rest of the difference comes from the DIV edge. The fitted loop draws clk_div as a tanh edge through 100 Ohm, about 35 ps from 10 to 90 %, while the transfer deck drives it through divbuf, the stand-in for the divider's output stage. The same transfer with a 35 ps ramp through 100 Ohm in place of divbuf gives -5.54 ps, so the PFD's DIV flop trips away from vdd/2 and its timing moves with the edge rate. At ff the model's trim 4 transfer, scaled to trim 5, gave -4.29 ps, a transfer at trim 5 and the fitted loop's 0.4173 V gives -3.65 ps, and the slow edge gives -8.33 ps.

Run: `AGREE_STEP=phase AGREE_PHASE_CYCLES=200 signoff sim signoff/bobriq.toml agree --corner tt` (and ss and ff), the model's static phase from model_all.errors before the step and the fitted loop's from the mean of fitted_all.errors from cycle 150 on. The edge-rate comparison was a copy of benches/model/pfd.sp with divbuf replaced, which is not committed.

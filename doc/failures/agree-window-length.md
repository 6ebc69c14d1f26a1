# Agree settling times depend on the record length

The agree bench was to run both steps in one fitted transient with each step's record cut to its settling time plus a margin. The settling time is measured against the final phase error, the mean of the last five recorded cycles, and neither loop has reached its static error at the end of either record. The ratio step's error still falls by about 5 % a cycle after 80 cycles, and after the phase step both loops creep toward their static errors at a fraction of a picosecond a cycle. The final error therefore moves with the record length, and the settling time moves with it.

The table below gives the settling times that the bench's own measure returns for shorter records, from the model run again on the characterisation of each corner's agree run at commit 2ec22c4 (bobriq-model step) and from the fitted loop's recorded errors of the same runs cut short. All are in ns, and the record length is counted in cycles from the step.

| Step, side, corner | 35 | 40 | 45 | 60 | 70 | 80 |
|---|---|---|---|---|---|---|
| Phase, model, ff | 52 | 48 | 100 | 144 |  |  |
| Phase, fitted loop, ff | 72 | 72 | 68 |  |  |  |
| Phase, fitted loop, tt | 52 | 48 | 48 |  |  |  |
| Ratio, model, tt |  |  |  |  | 208 | 224 |
| Ratio, fitted loop, tt |  |  |  | 188 | 212 | 232 |

Both records keep their lengths (45 cycles after the phase step and 80 after the RATIO write), so the four agree figures keep their meaning. The combined run saves only the second run's eleven cycles in lock and its operating point. A settling time that is independent of the record would need the final error from a longer record or from the loop's static error, which is a change of the figure's definition and was not made.

Model runs: `bobriq-model step` at commit 2ec22c4 on the model.char of each agree run (`signoff sim signoff/bobriq.toml agree --corner tt`, and `--corner ff`), with its phase and ratio records set to each length. The fitted loop's figures were read from the same runs' recorded errors cut short, by a script that was not committed.

The agree bench no longer takes its final value from the record: after the phase step it is 0, and after the ratio step the settled error of a run at N = 19 less the twin's, each response being its run less an unstepped twin (design review DR28). The records are 60 cycles after the phase step and 110 after the ratio step, from separate runs.

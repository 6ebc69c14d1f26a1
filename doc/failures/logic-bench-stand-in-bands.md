# Logic bench stopped on bands missing from the characterisation

Symptom: the first run of the logic bench on the tt characterisation failed three checks. The loss-of-lock case relocked on band 8, which the file does not hold, and could not judge it. Both four-loss cases stopped with an exception (map::at) when they looked up such a band.

Cause: the tt file holds only bands 4 to 7, the bands that the search visits at tt. The loop model runs any other band as a stand-in scaled from the nearest characterised band, but the bench read the file's tables directly.

Fix: the bench judges every band through the model's own ring, stand-ins included, and names a stand-in band as such in its output. The DR3 case still builds its target from two characterised bands. All 20 cases of the model part then pass on the tt file.

Run: the logic bench (`signoff sim signoff/bobriq.toml logic`, which runs benches/logic.sh on tests/cases/model_tt.char), before the fix. No committed build holds the bench that read the file's tables directly, so no committed target reproduces the failure.

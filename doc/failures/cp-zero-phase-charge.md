# Pump charge at zero phase offsets the low codes

Symptom: with REF and DIV aligned, each through a refbuf, and the PFD driving the pump into a source at vdd/2, the pump as first built (Icp = 16.5 uA x (4 + trim)) delivered a net UP charge of 1.31 fC a reference cycle on code 0 and a net DN charge of 1.46 fC on code 15 at tt. On code 0 that is the charge of 20 ps of phase error. The loops lock on codes 0 to 2, where the fit below gives 10 to 20 ps.

Cause: the net charge at zero phase is linear in the pump current. At tt it is 2.07 fC of UP charge that does not scale with the current, less the current times 11.4 ps, for which DN conducts longer than UP (a fit through codes 0 and 15 that gives code 8 within 0.03 fC). The fixed part sets the offset at low codes. In the redesigned pump it is 1.35 fC with the steering switches at half the first build's width and 2.43 fC with them at that width, so it comes from the switches' transitions. At tt the PFD's DN pulse is 3.5 to 6.6 ps longer than its UP pulse at the switch gates, which accounts for part of the 11 to 14 ps.

Fix: partial. The pump with a base of 13 thirds of the bias unit and half the switch width gives 1.35 fC less the current times 13.3 ps at tt, which is the charge of 5.7 ps of phase error on code 0 and -4.5 ps on code 15. At ss the figures are -2.8 and -10.2 ps, at ff 12.7 and 0.1 ps. The largest is 27.2 ps on code 0 at ff with resistors and capacitors at 1.2, where the beta-multiplier without the CTAT leg gives the pump only 41 uA. The switches were not changed further.

Run: transient decks of refbuf, the PFD and the pump at tt, ss, ff and the four crossings with DIV 20 ps early, aligned and 20 ps late, schematic, which were not committed. The committed transfer deck benches/model/pfd.sp now gives the charge at the trim and vctrl of each target's lock, with the filter on the pump and the ring's header on pbias, as the pfd lines of model.char (`signoff sim signoff/bobriq.toml model --corner tt`). Its five locks at tt give 1.16 fC less the line's gain times 9.8 ps, within 0.07 fC, which puts the lock at -4.5 ps on trim 3 and -0.3 ps on trim 7.

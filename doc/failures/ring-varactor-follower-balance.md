# Follower-shifted varactors out of balance

Symptom: with every 48-fin SLVT MOS capacitor on vshift, the output of an SLVT source follower of vctrl about 0.2 V below it, the slope error at tt (band 4) was 13.9% with a 5 kΩ load and 9.7% with 20 kΩ (32 follower fins). The slope fell to about 0.4 times the secant at the bottom of the window. Adding RVT devices on vshift gave 9.1%, and SLVT devices on vctrl itself as a low-end filler gave 7.5% to 9.2% with 14 to 27 fF of load on vctrl.

Cause: near the bottom of the window vshift is only a few tens of millivolts above ground, where the follower runs in weak inversion and its gain falls to about half, so the devices on vshift lose their slope there. An SLVT filler on vctrl has its own slope peak at 0.27 V, so it raised the middle of the window as much as the bottom.

Fix: the filler is an SRAM device on vctrl, whose slope peaks near 0.1 V and is nearly gone by mid window, where it seldom inverts. With 48 SLVT fins on vshift and 28 SRAM fins on vctrl the slope error was 3.1% at tt (band 4) with 17 fF on vctrl, but the tuning range per band was about 1.5 times the earlier one (band overlap 255% at tt), so Kvco/N would have passed the reach of the pump trim. The devices were scaled to 34 and 18 fins, and the follower to 128 fins on 5 kΩ, which sets vshift 0.12 to 0.17 V below vctrl at mid window. The ring bench then gave slope errors of 2.9% at tt, 5.8% at ss and 4.3% at ff over the bands around 4.0 to 5.0 GHz, with 12.6 to 12.7 fF on vctrl at mid window.

Run: vctrl ramps over 16 ns at tt, ss and ff, with the vctrl charge integrated over whole ring periods, in decks that were not committed, then `signoff sim signoff/bobriq.toml ring --corner C` at tt, ss and ff for the figures of the fix. No committed bench reproduces the earlier versions. The ring bench (`make ring CORNER=C`) gives the slope error of the built ring (tuning_flatness) and its load on vctrl.

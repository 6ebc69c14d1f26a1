# Follower-shifted varactors out of balance

Symptom: with every 48-fin SLVT MOS capacitor on vshift, the output of an SLVT source follower of vctrl about 0.2 V below it, the slope error at tt (band 4) was 13.9% with a 5 kΩ load and 9.7% with 20 kΩ (32 follower fins). The slope fell to about 0.4 times the secant at the bottom of the window. Adding RVT devices on vshift gave 9.1%, and SLVT devices on vctrl itself as a low-end filler gave 7.5% to 9.2% with 14 to 27 fF of load on vctrl.

Cause: near the bottom of the window vshift is only a few tens of millivolts above ground, where the follower runs in weak inversion and its gain falls to about half, so the devices on vshift lose their slope there. An SLVT filler on vctrl has its own slope peak at 0.27 V, so it raised the middle of the window as much as the bottom.

Fix: the filler is an SRAM device on vctrl (28 fins), whose slope peaks near 0.1 V and is nearly gone by mid window, where it seldom inverts. At tt, band 4, this gave a slope error of 3.1% with 17 fF on vctrl, and with the follower at four times the fins and a quarter of the load resistance 2.6% at ss (band 1) and 3.8% at ff (band 12).

Run: scratch vctrl ramps over 16 ns at tt, ss and ff, with the vctrl charge integrated over whole ring periods.

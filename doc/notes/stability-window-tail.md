# Stability bench: the 100 uA wake's tail in the fit window

The stability bench injects five 1 mV tones in series at x and fits them over the last part of the
run. With tones at the harmonics of 10.417 kHz, the fit window is the last 96 us of a 160 us run, so
it starts at 64 us. The whole signoff run of 2026-12-23 on a clean clone (commit 13ffd2a) read 67.8,
69.6 and 71.3 deg at tt, slow_cold and fast_hot with no load, but with 100 uA the post script found
no fall of |T| through 1 at tt and fast_hot and read a slow_cold gain that rose and fell from tone
to tone (-0.2, -1.5, -1.4, +1.3, -27 dB), with phases between +178 and -157 deg at the three lowest
tones.

Cause: the 100 uA wake is still on its tail when the window opens. The wake bench settles within
2 % at 62 us at tt and 80 us at slow_cold with 100 uA, and the period averages of x - half in the
stability run at tt fell from 20 mV at 64 us to 2.6 mV at 84 us and under 1 mV only after 100 us.
A quadratic drift term cannot take out a decaying exponential of 20 mV under tones of 1 mV, so the
tail leaks into every tone's fit. With no load the loop is settled by 30 to 45 us, and the same fit
reads smooth gains falling by 5 to 8 dB an octave.

First try: tones at the harmonics of 15.625 kHz over the last 64 us of the same 160 us run, so the
window opened at 96 us. At tt with 100 uA the gains then fell smoothly (-2.0, -8.7, -12.4, -18.5 and
-21.1 dB), so the crossover lay near 13 kHz, under the lowest tone, and the post script found no
fall through 1. At slow_cold the phases still jumped, because there the tail decays with the loop's
own time constant of about 12 us (x - half at 7.4, 3.9 and 2.0 mV at 100, 108 and 116 us). Fitting
extra decaying exponentials beside the tones was tried on the recorded runs and made every fit
worse: the exponentials took up the lowest tones.

Fix: the tones stay at the harmonics of 10.417 kHz over a 96 us window, at 3 mV each, and the run
lasts 240 us with 100 uA (160 us with no load, where the loop has settled by 45 us), so that window
opens at 144 us. `signoff sim` of the six runs on 2026-12-23 read 68.0, 67.4 and 71.7 deg with no
load (26.8, 24.7 and 29.0 kHz) and 83.0, 87.1 and 81.1 deg with 100 uA (13.5, 13.2 and 14.7 kHz) at
tt, slow_cold and fast_hot, with gains that fall from tone to tone at every corner. The no-load
margins agree with the 1 mV tones of the earlier run within 0.4 deg at tt and fast_hot. The 100 uA
runs cost 990 to 1320 CPU s.

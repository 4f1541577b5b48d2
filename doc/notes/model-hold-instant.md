# Channel model: reading the output at the hold instant

The channel model integrates each window on a fine grid, 32 points a chip. In its first cut the held value was the integrator output at the last grid step of the window, with the summing-node term (the OTA's virtual-ground error) taken at that step's midpoint.

## Failure

With the development parameters at tt (`python3 -m digra.model run tests/cases/model_parameters_tt.txt`), the sfdr test read 53.4 dB, limited by the bank image at -53.4 dBc. A bank gain difference of 0.1 % and a hold skew of 5.7 ps should give about -66 and -71 dBc. Sweeping the skew showed the cause, because 1 ps read -52.6 dBc, as much as 5.7 ps:

| Case (tt, tone at -1 dBFS) | Image |
|---|---|
| as typed | -53.4 dBc |
| bank gains equal | -52.6 dBc |
| no skew | -66.0 dBc |
| no skew, gains equal | -276 dBc |
| skew 1 ps, gains equal | -52.6 dBc |

Any skew moved bank B's hold into the next grid step, so its summing-node term was read 31 ps later than bank A's. That term follows the input current. At ss_cold it stands 37 mV for the tone, and 31 ps at 245 MHz move it by about 5 %, which is the image.

## Fix

The output and its slope (for the bank switch's tracking lag) are now computed at each window's own hold instant, after the grid steps. The image at tt then read -70.8 dBc and the SFDR 67.5 dB.

## Grid error at 500 MHz

A test of the grid then compared one frame's held values at 32 and 64 points a chip. They differed by up to 27 uV, 13 % of the noise at ss_cold, because the midpoint rule loses (w h)^2/24 of a 500 MHz carrier. The training matrix carried the same error, so the SNDR moved by only 0.01 dB. Each carrier is now averaged over the span of its step, a sinc factor, and partial steps at the dump's opening and the hold are read at their own midpoints. The same comparison now differs by 0.1 uV, and the figures at 16, 32 and 64 points agree within 0.001 dB.

# Model: gain normalisation constants

With the first constants of gain normalisation (kp = round(201062 / KDCO), ki =
round(64341 / KDCO), KDCO in kHz per fine LSB) the loop model gave a closed-loop
bandwidth of 6.6 MHz and 2.05 dB of peaking at 5.03 GHz, tt, against the specification's
4 MHz ±30 % (at most 5.2 MHz) and 2 dB.

Cause: the constants put the proportional gain at 0.1 cycle a cycle, whose crossover is
fref × 0.1 / 2π = 4.0 MHz. The −3 dB frequency of a type II loop with this much integral
gain lies about 1.6 times above its crossover, and the two periods of loop delay (sample
at the divider edge, code at the next reference edge) add peaking.

Fix: KP_NUM = 150000 and KI_NUM = 28000. We chose them from a sweep of both constants in
the linear model, held against the hop settling of the non-linear run, which grows as
KI_NUM falls (a 10 % hop with 62 MHz of preset error needed 0.86 µs at KI_NUM = 20000 and
0.52 µs at 32000). The FDC's gain k has almost no effect on either figure because k / D(z)
is 1 at low frequency. They are atc_gainnorm's defaults, so kp now saturates at 255 below
588 kHz a code.

The constants were later lowered to KP_NUM = 142000 and KI_NUM = 23000, so that a loop
calibrated at one temperature end and run at the other stays inside the bandwidth rows
(model-temperature-gains.md); kp now saturates at 255 below 556 kHz a code.

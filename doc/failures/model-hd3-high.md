# Model's HD3 reads about 12 dB above the transistors'

At tt, 3.3 V, 27 C with 8.5 MHz selected and 200 mVpp at 2 MHz, `make model-records` of 75658c8
gives -60.3 dBc from the model and -71.9 dBc from the transistors in the same run. The model's HD3
grows at 40 dB a decade of amplitude from 50 to 800 mVpp, as a third-order term should. The
transistors were run at the one amplitude only.

The terms come from a fit of one unit's differential output current against its differential input
and output, with both outputs held at vcm by ideal sources. Tried: the fit over +-0.2 V in place
of +-0.4 V, with fifth-order terms, and with the charging currents as separate terms. The four
coefficients moved by 20 to 45% between those fits, far less than a factor of four, which 12 dB
would need, and the model was run with the last of them only. In the ladder the nodes' common mode
is held only by each unit's common-mode inverters, and the even-order currents of every side move
it at twice the signal frequency. The fit has no term for that, and it is the likeliest cause, but
it has not been shown.

Open: the model's HD3 is stated in "Records from the model" and in the datasheet beside the
transistors' figure at the one point where both were run. The specification's HD3 rows are judged
on the transistors.

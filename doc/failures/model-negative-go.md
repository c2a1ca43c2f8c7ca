# Model refused a negative output conductance

With five fixed-seed mismatch samples of the model bench at tt, 3.3 V, 27 C, two samples stopped
in the model's .ac with "errors occurred during initialization detected in routine OSDI
setup_model". Their unit had a differential output conductance of -1.45 and -2.48 uS: the
cross-coupled common-mode inverters are 2% wider than the diode-connected ones, and with mismatch
their negative conductance can outweigh the rest. The model declared go with the range [0, inf),
so OpenVAF's model rejected the parameter.

Fix: go takes either sign. The five samples then give model errors of -2.28 to +1.47% (rerun of
the same `signoff sim signoff/aaf.toml model --corner tt --samples 5` after the fix).

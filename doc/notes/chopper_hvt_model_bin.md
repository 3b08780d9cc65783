# pfet_01v8_hvt at W=0.42 L=0.5 fails at ss

## Failure

The first boost charger MCH was a pfet_01v8_hvt of W=0.42 and L=0.5. The
simulation at ss aborted in the BSIM4 parameter check, because the model bin
for that size gives a negative Dsub and Pclm at the ss corner. tt and ff run.

## Fix

MCH now uses L=1, which passes at tt, ss and ff. W=0.42 L=1, W=0.55 L=0.5 and
W=0.84 L=0.5 were checked and pass. Any hvt device of W=0.42 and L=0.5 must
be avoided in this project.

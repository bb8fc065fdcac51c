* package model of one supply or reference pin, fed from a bypassed board source
* SRC is the ideal bench source, PIN the pad node inside the package.

.subckt package SRC PIN VSS
* board trace and bypass
rboard SRC BOARD 0.1
cboard BOARD VSS 10n

* bond wire and pad
rbond BOARD WIRE 0.5
lbond WIRE PIN 1n
cpad PIN VSS 1p
.ends package

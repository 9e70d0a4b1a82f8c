* meaphase quadrature current source

.subckt meaphase vdd vss iref en code4 code3 code2 code1 code0 io1p io1n io2p io2n
xloop vdd vss iref en code4 code3 code2 code1 code0 io1p io1n io2p io2n pa pa iba1 iba2 iba1 iba2 meaphase_open
.ends meaphase

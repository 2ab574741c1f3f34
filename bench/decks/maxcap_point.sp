* ---- load $K: $LOAD_PF pF
XF$K $PORTS_F $SUBCKT
CF$K yf$K 0 {$LOAD_PF*1p}
XR$K $PORTS_R $SUBCKT
CR$K yr$K 0 {$LOAD_PF*1p}
.meas tran tfall$K trig v(yf$K) val={$SLEW_HI*vdd} fall=1 targ v(yf$K) val={$SLEW_LO*vdd} fall=1
.meas tran trise$K trig v(yr$K) val={$SLEW_LO*vdd} rise=1 targ v(yr$K) val={$SLEW_HI*vdd} rise=1

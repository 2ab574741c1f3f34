* ---- point $K: input slew $SLEW_NS ns (20-80), load $LOAD_PF pF, cell $SUBCKT
.param ramp$K={$SLEW_NS*1n/0.6} ta$K={$TA_NS*1n}
VA$K a$K 0 PWL(0 0 {ta$K} 0 {ta$K+ramp$K} {vdd})
X$K $PORTS $SUBCKT
CL$K y$K 0 {$LOAD_PF*1p}
.meas tran dfall$K trig v(a$K) val={0.5*vdd} rise=1 targ v(y$K) val={0.5*vdd} fall=1
.meas tran tfall$K trig v(y$K) val={0.8*vdd} fall=1 targ v(y$K) val={0.2*vdd} fall=1
* Y at its rail before the edge and at the other rail at the end
.meas tran ystart$K find v(y$K) at={ta$K}
.meas tran yend$K find v(y$K) at=$TEND_NS

* ---- point $K: input slew $SLEW_NS ns ($SLEW_LO_PCT-$SLEW_HI_PCT %), load $LOAD_PF pF, cell $SUBCKT
.param ramp$K={$SLEW_NS*1n/$SLEW_SPAN} ta$K={$TA_NS*1n} win$K={$WIN_NS*1n}
.param tb$K={ta$K+ramp$K+win$K} te$K={tb$K+ramp$K+win$K}
VP$K vp$K 0 {vdd}
VA$K a$K 0 PWL(0 0 {ta$K} 0 {ta$K+ramp$K} {vdd} {tb$K} {vdd} {tb$K+ramp$K} 0)
X$K $PORTS $SUBCKT
CL$K y$K 0 {$LOAD_PF*1p}
* Y falls (A rises)
.meas tran dfall$K trig v(a$K) val={$IN_RISE*vdd} rise=1 targ v(y$K) val={$OUT_FALL*vdd} fall=1
.meas tran tfall$K trig v(y$K) val={$SLEW_HI*vdd} fall=1 targ v(y$K) val={$SLEW_LO*vdd} fall=1
* Y rises (A falls)
.meas tran drise$K trig v(a$K) val={$IN_FALL*vdd} fall=1 targ v(y$K) val={$OUT_RISE*vdd} rise=1
.meas tran trise$K trig v(y$K) val={$SLEW_LO*vdd} rise=1 targ v(y$K) val={$SLEW_HI*vdd} rise=1
* charge from the VPWR source (VPB shares it) and into A over each event window
.meas tran qpfall$K integ i(VP$K) from={ta$K-0.2n} to={tb$K-0.2n}
.meas tran qprise$K integ i(VP$K) from={tb$K-0.2n} to={te$K}
.meas tran qafall$K integ i(VA$K) from={ta$K-0.2n} to={tb$K-0.2n}
.meas tran qarise$K integ i(VA$K) from={tb$K-0.2n} to={te$K}
* settled at the end of each window?  (output voltage and supply current)
.meas tran yend_fall$K find v(y$K) at={tb$K-0.2n}
.meas tran yend_rise$K find v(y$K) at={te$K}
.meas tran iend_fall$K find i(VP$K) at={tb$K-0.2n}
.meas tran iend_rise$K find i(VP$K) at={te$K}

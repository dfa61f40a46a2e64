* First guesses for an operating point of the whole stage as xstage, and a teraohm from every node to
* ground. REPD is a high-impedance node inside the servo loop, and without them Newton's steps can
* overflow the dividers' voltage coefficient or end on a solution with VGB under 0 V.
.option rshunt=1e12
.nodeset v(xstage.vgb)=1.1 v(xstage.vb)=1.0 v(xstage.pb)=0.7 v(xstage.repd)=1.4 v(xstage.repdiv)=0.25
+ v(xstage.outf)=0.25 v(xstage.xbias.fh)=1.6 v(xstage.xbias.nb)=0.7 v(xstage.xbias.fc)=0.8 v(out)=1.3
+ v(xstage.xservo.tail)=1.25 v(xstage.xservo.first)=0.6 v(xstage.xservo.diode)=0.6 v(xstage.reps)=0.06
+ v(xstage.vc)=1.0 v(xstage.imf)=0.8

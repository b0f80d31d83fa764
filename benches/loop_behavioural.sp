* Tekquad loop, behavioural reference
* The oscillator, dividers, PFD and pump are behavioural; the loop filter is the
* kit-device lfilter block, so vctrl is the real control-voltage node.

.param fvco0 = 2.8e9
.param kvco = 600e6
.param vc0 = 0.8
.param ndiv = 28
.param icp = 340e-6
.param phase_error = 1e-9
.param tref0 = 2e-9
.param phi0 = {ndiv - fvco0*(tref0 + phase_error)}

* reference, 100 MHz through 200 ohm with 50 ps edges
vref refs 0 pulse(0 {vdd_logic} {tref0 - 25p} 50p 50p 4.95n 10n)
rref refs ref 200
cref ref 0 5f

* oscillator phase in cycles, integrated on 1 F
bphase 0 phi i={fvco0 + kvco*(v(vctrl) - vc0)}
cphase phi 0 1 ic={phi0}

* divided clock from the phase, rising where phi/N is an integer
bfb fb 0 v={vdd_logic*(0.5 + 0.5*tanh(40*sin(2*3.14159265358979*v(phi)/ndiv)))}

* tri-state PFD with 200 ps reset delay
aref [ref] [refd] sense
afb [fb] [fbd] sense
.model sense adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p)
ahigh one pull
.model pull d_pullup
aup one refd nset rst upd upbd flop
adn one fbd nset rst dnd dnbd flop
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
aset nset low
.model low d_pulldown
areset [upd dnd] rst both
.model both d_and(rise_delay=200p fall_delay=20p)
aout [upd dnd] [up dn] drive
.model drive dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* pump into the real filter node
bpump 0 vctrl i={icp*(v(up) - v(dn))}
xfilter vctrl vz 0 lfilter
.ic v(vctrl)={vc0} v(vz)={vc0}

.options method=trap
.tran 10p 3u uic

.control
run
wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl)
meas tran vctrl_end avg v(vctrl) from=2.8u to=3u
.endc
.end

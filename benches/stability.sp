* ---------------------------------------------------------------------------
* stability.sp: mixed-mode k and mu, and kicks with the quad attached
* ---------------------------------------------------------------------------
* Two copies of the IP. The one in the fixture is kicked in a transient; the
* second sits between three 50 ohm ports for the S-parameters.
.include fixture.sp
.options rshunt=1e10

* supply: the kicked copy through an estimate of its feed, so a kick on vcc moves it
vsupply supply 0 {vdd}
rfeed_supply supply feed 1
lfeed_supply feed vcc 100p
vsource source 0 dc 0
rsource source rfin 50

* static LO, shared by both copies
vlo_p lo_p 0 {vlo}
vlo_n lo_n 0 0

* S-parameter copy
xref_sp iref_sp reference_source
xsp rf_sp outp_sp outn_sp iref_sp en supply 0 enakora
xquad_sp outp_sp outn_sp lop_sp lon_sp ifp_sp ifn_sp 0 mixer_quad
rlo_p_sp lo_p lop_sp 50
rlo_n_sp lo_n lon_sp 50
vport1 rf_sp 0 dc 0 ac 1 portnum 1 z0 50
vport2 outp_sp 0 dc 0 ac 0 portnum 2 z0 50
vport3 outn_sp 0 dc 0 ac 0 portnum 3 z0 50

* kicks: 1 ps, 1 mA (1 fC), one node every 2.5 ns
ikick_rfin  0 rfin         pulse(0 1m 0.3n  0.2p 0.2p 0.6p 1)
ikick_vb1   0 xdut.xbody.vb1     pulse(0 1m 2.8n  0.2p 0.2p 0.6p 1)
ikick_vcas  0 xdut.xbody.vcas    pulse(0 1m 5.3n  0.2p 0.2p 0.6p 1)
ikick_vbb   0 xdut.xbody.vbb     pulse(0 1m 7.8n  0.2p 0.2p 0.6p 1)
ikick_itail 0 xdut.xbody.itail   pulse(0 1m 10.3n 0.2p 0.2p 0.6p 1)
ikick_vcc   0 vcc          pulse(0 1m 12.8n 0.2p 0.2p 0.6p 1)

.control
* the operating point of the two copies: Newton's point, gmin stepping and
* source stepping all failed at fast_hot with both bias blocks extracted, and a
* transient power-up (optran) ended with the reference source short of its
* current at slow_hot (Enakora design failures, 9.5). A 10 Gohm shunt at every
* node (0.2 nA at 2 V) lets Newton's point converge at four corners; at slow_cold
* ngspice's transient start finds it. The post checks the point by the supply
* current of the two copies at the kick run's start.
sp lin 237 1G 60G
wrdata sparameters.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

save v(outp) v(outn) v(rfin) v(xdut.xbody.vb1) v(xdut.xbody.vcas) v(xdut.xbody.vbb) v(xdut.xbody.itail) v(vcc) i(vsupply)
tran 0.5p 15.3n 0 1p
wrdata kick.dat v(outp) v(outn) v(rfin) v(xdut.xbody.vb1) v(xdut.xbody.vcas) v(xdut.xbody.vbb) v(xdut.xbody.itail) v(vcc) i(vsupply)
.endc
.end

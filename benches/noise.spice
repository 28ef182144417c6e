residue amplifier noise on the held arrays
.include $ROOT/benches/fixtures.spice

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* references of each array through 10 ohm; the ac drive moves every bottom plate
* of the p array up and of the n array down, which is the stage input negated
vrefpp refp_p_src 0 dc 1.3 ac 0.5
vrefnp refn_p_src 0 dc 0.5 ac 0.5
vcmp vcm_p_src 0 dc 0.9 ac 0.5
vdpp vdp_p_src 0 dc 1.0 ac 0.5
vdnp vdn_p_src 0 dc 0.8 ac 0.5
vrefpn refp_n_src 0 dc 1.3 ac 0.5 180
vrefnn refn_n_src 0 dc 0.5 ac 0.5 180
vcmn vcm_n_src 0 dc 0.9 ac 0.5 180
vdpn vdp_n_src 0 dc 1.0 ac 0.5 180
vdnn vdn_n_src 0 dc 0.8 ac 0.5 180
rrefpp refp_p_src refp_p 10
rrefnp refn_p_src refn_p 10
rcmp vcm_p_src vcm_p 10
rdpp vdp_p_src vdp_p 10
rdnp vdn_p_src vdn_p 10
rrefpn refp_n_src refp_n 10
rrefnn refn_n_src refn_n 10
rcmn vcm_n_src vcm_n 10
rdpn vdp_n_src vdp_n 10
rdnn vdn_n_src vdn_n 10

* hold phase in the middle code (three comparators up), dither low, trim code 8
vlow low 0 0
vhigh high 0 {vdd}
xdrvckt low ckt vdig logic_driver
xdrvcks low cks vdig logic_driver
xdrvup1 high up1 vdig logic_driver
xdrvup2 high up2 vdig logic_driver
xdrvup3 high up3 vdig logic_driver
xdrvup4 low up4 vdig logic_driver
xdrvup5 low up5 vdig logic_driver
xdrvup6 low up6 vdig logic_driver
xdrvdn1 low dn1 vdig logic_driver
xdrvdn2 low dn2 vdig logic_driver
xdrvdn3 low dn3 vdig logic_driver
xdrvdn4 high dn4 vdig logic_driver
xdrvdn5 high dn5 vdig logic_driver
xdrvdn6 high dn6 vdig logic_driver
xdrvdith2 low dith2 vdig logic_driver
xdrvdith1 low dith1 vdig logic_driver
xdrvdith0 low dith0 vdig logic_driver
xdrvtrack low tracking vdig logic_driver
xdrvtrim3 high trim3 vdig logic_driver
xdrvtrim2 low trim2 vdig logic_driver
xdrvtrim1 low trim1 vdig logic_driver
xdrvtrim0 low trim0 vdig logic_driver

* arrays, the n side with its references swapped
xarrayp vdd 0 ckt cks topp vcma refp_p refn_p vcm_p vdp_p vdn_p bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9
+ up1 up2 up3 up4 up5 up6 dn1 dn2 dn3 dn4 dn5 dn6 dith2 dith1 dith0 tracking capacitor_dac
xarrayn vdd 0 ckt cks topn vcma refn_n refp_n vcm_n vdn_n vdp_n bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9
+ up1 up2 up3 up4 up5 up6 dn1 dn2 dn3 dn4 dn5 dn6 dith2 dith1 dith0 tracking capacitor_dac

* the top plates float in hold; 10 gohm sets their operating point and its noise
* corner (below 10 hz) lies far under the integration's lower limit
rtopp topp vcma 10g
rtopn topn vcma 10g
ctopp topp 0 20f
ctopn topn 0 20f

* the stage's five vcma decoupling units, each its own instance because the kit's capacitor ignores m
xdecvcma1 vcma 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecvcma2 vcma 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecvcma3 vcma 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecvcma4 vcma 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecvcma5 vcma 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* amplifier, fed crossed because the array inverts, into the backend switches
xdut vdd 0 topn topp outp outn vcma trim3 trim2 trim1 trim0 residue_amplifier
xloadp outp vdig 0 vdig backend_load
xloadn outn vdig 0 vdig backend_load

* one array unit and one backend hold capacitor alone, read at 1 mhz for the corner's kt/c
vsampleunit sampleunit 0 dc 0 ac 1
xsampleunit sampleunit 0 sky130_fd_pr__cap_mim_m3_1 W=5.45 L=5.45 MF=1
vbackendcap backendcap 0 dc 0 ac 1
xbackendcap backendcap 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

* one load unit alone, to show that the poly resistors make noise
itest 0 unit dc 10u ac 1
xunit unit 0 0 sky130_fd_pr__res_high_po_1p41 L=5.95 mult=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac dec 10 1e3 1e10
let stagegain = mag(v(outp) - v(outn))
wrdata gain.txt stagegain

noise v(outp, outn) vrefpp dec 20 1e3 1e10
setplot noise1
wrdata spectrum.txt onoise_spectrum

dc itest 5u 15u 5u
let unitv = v(unit)
wrdata unit_dc.txt unitv
noise v(unit) itest lin 3 1e6 3e6
setplot noise3
wrdata unit_noise.txt onoise_spectrum

ac lin 1 1e6 1e6
let sampleunitc = -imag(i(vsampleunit)) / (2 * pi * real(frequency))
let backendc = -imag(i(vbackendcap)) / (2 * pi * real(frequency))
wrdata capacitance.txt sampleunitc backendc
.endc
.end

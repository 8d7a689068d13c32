* Ideal differential loop for the Tian probe of the loop bench
* A = 1000 with a 1 kHz pole, 10k output resistance, beta = 1/2 of a 2k divider:
* T(0) = 1000 * 0.5 * 2k / 12k = 83.33 (38.42 dB), crossover near 83 kHz
Bd p1 0 V=-(v(xp)-v(xn))*1000
Rp p1 p2 1k
Cp p2 0 159.15n
Ep op 0 p2 0 0.5
Rop op OUTP 10k
En on 0 p2 0 -0.5
Ron on OUTN 10k
VPP OUTP FBP dc 0 ac 0
IPP 0 FBP dc 0 ac 0
VPN OUTN FBN dc 0 ac 0
IPN 0 FBN dc 0 ac 0
R1 FBP xp 1k
R2 xp 0 1k
R3 FBN xn 1k
R4 xn 0 1k
.control
alter @VPP[acmag]=1
alter @VPN[acmag]=-1
ac dec 40 10 1e7
let vd = (v(OUTP)-v(OUTN))/2
let vl = (v(FBP)-v(FBN))/2
alter @VPP[acmag]=0
alter @VPN[acmag]=0
alter @IPP[acmag]=1
alter @IPN[acmag]=-1
ac dec 40 10 1e7
let id = (i(VPP)-i(VPN))/2
let il = id+1
let tv = -ac1.vd/ac1.vl
let t = (-tv*id-il)/(tv*il-id+2*il)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dc_gain_db find tdb at=10
meas ac ugf_hz when tdb=0 fall=1
meas ac ph find tph when tdb=0 fall=1
let pm_deg = 180+ph
print pm_deg
.endc
.end

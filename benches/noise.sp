* noise: input-referred noise of nano-scaler from 100 Hz to 3 kHz at mid code, an estimate from .noise
.include ../cells/filter.spice
.include ../cells/nano_scaler.spice

vsupply vdd 0 {vdd}

vref refp_src refn_src 0.1
rrefp refp_src refp 10k
rrefn refn_src refn 10k
vth thp_src thn_src 0.4
rthp thp_src thp 10k
rthn thn_src thn 10k

* differential input on the IP's vcm; the B sources add no noise, the 1 kOhm source resistors do
vsig sig 0 dc 0 ac 1
binp inp_src 0 v = v(vcm) + 0.5 * v(sig)
binn inn_src 0 v = v(vcm) - 0.5 * v(sig)
rinp inp_src inp 1k
rinn inn_src inn 1k

vlow low 0 0
vhigh high 0 {vdd}
rcal low cal 2k
rpol low pol 2k
rrst low rst_int 2k
rsamp low samp 2k
rstb low strobe 2k
rc0 low code0 2k
rc1 low code1 2k
rc2 low code2 2k
rc3 low code3 2k
rc4 high code4 2k

xdut inp inn outp outn refp refn thp thn cal pol rst_int samp strobe
+ code0 code1 code2 code3 code4 cmp vcm vdd 0 nano_scaler
cload_p outp 0 1p
cload_n outn 0 1p

.control
noise v(outp, outn) vsig dec 20 100 3k
setplot noise2
let input_noise_uvrms = inoise_total * 1e6
let output_noise_uvrms = onoise_total * 1e6
print input_noise_uvrms output_noise_uvrms
.endc
.end

First OTA noise in its sampling and integrating networks for the model
.include @HEADER@
.include @NETLIST@

* supply, references and bias, noiseless outside the OTA and its bias
vsup vdd 0 {vdd}
vhigh hi 0 {vdd}
iref vdd ibx 10u
rref ibx ibias 1k noisy=0
vrp vrp 0 1.2
rrp vrp vrefp 1k noisy=0
vrn vrn 0 0.6
rrn vrn vrefn 1k noisy=0
xbias vdd 0 ibias vbn vbp vbnc vbpc bias

* The switches are noiseless resistors of their on-resistance and the
* capacitors ideal, so that only the OTA and its bias add noise: the model
* counts the kT/C of the switches on its own.

* sampling phase: unity gain onto Coff1, the summing node reset
xotas vdd 0 gns ginns outps outns cmcs vbn vbp vbnc vbpc ota1
xcms vdd 0 outps outns cmcs vbn vrefp vrefn 0 hi hi 0 sc_cmfb
vins ginns gps dc 0 ac 1
rugps outps gps @RUNITY@ noisy=0
rugns outns gns @RUNITY@ noisy=0
coffps gps sps @COFF@
coffns gns sns @COFF@
rrsps sps vrefn @RRESET@ noisy=0
rrsns sns vrefn @RRESET@ noisy=0
cpps sps 0 @CP@
cpns sns 0 @CP@
cldps outps 0 @CLOAD@
cldns outns 0 @CLOAD@
bsrvs srvs 0 v = v(vbn) + 50*((v(outps)+v(outns))/2 - 0.9)
lsrvs srvs cmcs 1e12

* integrating phase: Ci1 from the output to the summing node, Cs1 to the reference
xotai vdd 0 gni ginni outpi outni cmci vbn vbp vbnc vbpc ota1
xcmi vdd 0 outpi outni cmci vbn vrefp vrefn hi 0 0 hi sc_cmfb
vini ginni gpi dc 0 ac 1
coffpi spi gpi @COFF@
coffni sni gni @COFF@
rdcpi outpi gpi 1e12 noisy=0
rdcni outni gni 1e12 noisy=0
rdspi spi vrefn 1e12 noisy=0
rdsni sni vrefn 1e12 noisy=0
cipi outpi cipi @CI@
cini outni cini @CI@
rcipi cipi spi @RINTEGRATE@ noisy=0
rcini cini sni @RINTEGRATE@ noisy=0
cspi spi plpi @CS@
csni sni plni @CS@
rrfpi plpi vrefn @RREFERENCE@ noisy=0
rrfni plni vrefn @RREFERENCE@ noisy=0
cppi spi 0 @CP@
cpni sni 0 @CP@
cldpi outpi 0 @CLOAD@
cldni outni 0 @CLOAD@
bsrvi srvi 0 v = v(vbn) + 50*((v(outpi)+v(outni))/2 - 0.9)
lsrvi srvi cmci 1e12

* start the operating point near the common mode
.nodeset v(outps)=0.9 v(outns)=0.9 v(ginns)=0.9 v(gns)=0.9 v(gps)=0.9 v(cmcs)=0.71
.nodeset v(outpi)=0.9 v(outni)=0.9 v(ginni)=0.9 v(gni)=0.9 v(gpi)=0.9 v(cmci)=0.71

.control
op
let cm_sampling = (v(outps) + v(outns))/2
let cm_integrating = (v(outpi) + v(outni))/2
echo "sampling_output_cm_v = $&cm_sampling"
echo "integrating_output_cm_v = $&cm_integrating"

* output noise of each network from @FSTART@ Hz, written as spectra
noise v(outps,outns) vins dec 40 @FSTART@ 10G
setplot noise1
wrdata sampling_noise.dat onoise_spectrum
setplot noise2
print onoise_total
noise v(outpi,outni) vini dec 40 @FSTART@ 10G
setplot noise3
wrdata integrating_noise.dat onoise_spectrum
setplot noise4
print onoise_total
.endc
.end

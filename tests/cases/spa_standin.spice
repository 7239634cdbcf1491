* stand-in for tha_spa with known figures, to test the SPA bench's measurements
* y = -0.8 (x - 0.5 x^3) in track, a hundredth of it in hold, through one 20 GHz pole;
* the input pairs' nodes are fixed so that the least collector-emitter voltage is 0.61 V (QASN).
.subckt tha_spa INP INN OUTP OUTN CKP CKN VQC VTM VTA EN VCC GND
bcore core GND v = -0.8 * ((v(CKP) > v(CKN)) ? 1 : 0.01) * ((v(INP) - v(INN)) - 0.5 * (v(INP) - v(INN)) * (v(INP) - v(INN)) * (v(INP) - v(INN)))
rpole core pole 1k
cpole pole GND 7.957747f
bop OUTP GND v = v(VCC) - 0.25 + v(pole) / 2
bon OUTN GND v = v(VCC) - 0.25 - v(pole) / 2
* fixed input-pair nodes
vcfp CFP GND 2.90
vcfn CFN GND 2.95
vcsp CSP GND 2.86
vcsn CSN GND 2.96
vemfp EMFP GND 2.20
vemfn EMFN GND 2.10
vemsp EMSP GND 2.20
vemsn EMSN GND 2.10
veafp EAFP GND 2.15
veafn EAFN GND 2.05
veasp EASP GND 2.15
veasn EASN GND 2.25
.ends tha_spa

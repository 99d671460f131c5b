* rxpll device wrappers, mismatch hook and junction estimates

* mismatch stays off unless a bench sets .param mismatch=1 after this file
.param mismatch=0

* threshold offset of one device, vt_sigma for one fin at 20 nm
.func dvt(nf, len) {mismatch*agauss(0, vt_sigma/sqrt(nf*len/20n), 1)}

* junctions: fin pitch 27 nm times a 34 nm unshared diffusion
.func jarea(nf) {nf*27n*34n}
.func jperim(nf) {2*(nf*27n + 34n)}

.subckt nfet d g s b nf=1 len=20n
N1 d g s b nmos_rvt l={len} nfin={nf} asej={jarea(nf)} adej={jarea(nf)} psej={jperim(nf)} pdej={jperim(nf)} delvtrand={dvt(nf, len)}
.ends nfet

.subckt pfet d g s b nf=1 len=20n
N1 d g s b pmos_rvt l={len} nfin={nf} asej={jarea(nf)} adej={jarea(nf)} psej={jperim(nf)} pdej={jperim(nf)} delvtrand={dvt(nf, len)}
.ends pfet

.subckt nfet_lvt d g s b nf=1 len=20n
N1 d g s b nmos_lvt l={len} nfin={nf} asej={jarea(nf)} adej={jarea(nf)} psej={jperim(nf)} pdej={jperim(nf)} delvtrand={dvt(nf, len)}
.ends nfet_lvt

.subckt pfet_lvt d g s b nf=1 len=20n
N1 d g s b pmos_lvt l={len} nfin={nf} asej={jarea(nf)} adej={jarea(nf)} psej={jperim(nf)} pdej={jperim(nf)} delvtrand={dvt(nf, len)}
.ends pfet_lvt

.subckt nfet_slvt d g s b nf=1 len=20n
N1 d g s b nmos_slvt l={len} nfin={nf} asej={jarea(nf)} adej={jarea(nf)} psej={jperim(nf)} pdej={jperim(nf)} delvtrand={dvt(nf, len)}
.ends nfet_slvt

.subckt pfet_slvt d g s b nf=1 len=20n
N1 d g s b pmos_slvt l={len} nfin={nf} asej={jarea(nf)} adej={jarea(nf)} psej={jperim(nf)} pdej={jperim(nf)} delvtrand={dvt(nf, len)}
.ends pfet_slvt

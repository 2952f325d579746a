* cuarta bench fixture: supply, pin drivers and output loads around Xdut

.param code=16 rng=0 en_on=2u en_off=1 en_edge=20n rsup=10 ripple=0

* supply through its source resistance, a PWL that benches may alter, and a 1 kHz ripple (off by default)
VSUP vsup0 0 PWL(0 {vdd} 1 {vdd})
VRIP vsup vsup0 SIN(0 {ripple} 1k 50u)
RSUP vsup VDD {rsup}

* enable and trim pins through kit buffers on VDD, as PWL sources that a trim search may step
VEN en_in 0 PWL(0 0 {en_on} 0 {en_on+en_edge} {vdd} {en_off} {vdd} {en_off+en_edge} 0)
XBEN en_in 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
VT4 t4_in 0 PWL(0 {vdd*(floor(code/16)-2*floor(code/32))} 1 {vdd*(floor(code/16)-2*floor(code/32))})
VT3 t3_in 0 PWL(0 {vdd*(floor(code/8)-2*floor(code/16))} 1 {vdd*(floor(code/8)-2*floor(code/16))})
VT2 t2_in 0 PWL(0 {vdd*(floor(code/4)-2*floor(code/8))} 1 {vdd*(floor(code/4)-2*floor(code/8))})
VT1 t1_in 0 PWL(0 {vdd*(floor(code/2)-2*floor(code/4))} 1 {vdd*(floor(code/2)-2*floor(code/4))})
VT0 t0_in 0 PWL(0 {vdd*(code-2*floor(code/2))} 1 {vdd*(code-2*floor(code/2))})
VRG rg_in 0 PWL(0 {vdd*rng} 1 {vdd*rng})
XBT4 t4_in 0 0 VDD VDD TRIM4 sky130_fd_sc_hd__buf_1
XBT3 t3_in 0 0 VDD VDD TRIM3 sky130_fd_sc_hd__buf_1
XBT2 t2_in 0 0 VDD VDD TRIM2 sky130_fd_sc_hd__buf_1
XBT1 t1_in 0 0 VDD VDD TRIM1 sky130_fd_sc_hd__buf_1
XBT0 t0_in 0 0 VDD VDD TRIM0 sky130_fd_sc_hd__buf_1
XBRG rg_in 0 0 VDD VDD RANGE sky130_fd_sc_hd__buf_1

* VREF load, 5 pF of MIM in four pieces
XCL1 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCL2 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCL3 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCL4 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* IREF into the next stage's diode, through an ammeter
VIREF IREF iref_load DC 0
XNL iref_load iref_load 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

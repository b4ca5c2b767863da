* thd: coil current of the whole driver at 100 kHz, 40 mA peak
*-------------------------------------------------------------------------------
* thd.sp  follower driving the coil, for the transistors' THD
*-------------------------------------------------------------------------------
* The set-up of the drive bench, with inp's amplitude set for 40 mA peak in
* the coil. The register is idle, so its outputs hiz_l and test_l are held
* at 0 V. Four periods settle and the last two are measured.
.include header.spice
.include cells.spice
.include pommel_open.spice

*---- supplies -----------------------------------------------------------------
Vsdd   sdd   0 {vdd}
Rsdd   sdd   vdd 0.5
Cdd    vdd   0 100n
Vapd   vdd   pvdd 0
Vsbuf  sbuf  0 {vbuf}
Rsbuf  sbuf  vbuf 0.5
Cbuf   vbuf  0 100n
Vsddl  sddl  0 {vddl}
Rsddl  sddl  vddl 0.5
Cddl   vddl  0 100n
Vaps   pvss  0 0
Iref   vbuf  iref 10u
Rrefp  iref  0 100meg
Vmid   vmid  0 {vdd/2}
Vitst  itest 0 0.9

*---- driver and coil ----------------------------------------------------------
Vin    sin   0 dc {vdd/2} sin({vdd/2} 0.4724 100k)     ; 40 mA times the coil's 11.81 Ohm at 100 kHz
Rin    sin   inp 1k
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xk xk 0 0 good pommel_open
Lcoil  out   coil 10u
Rcoil  coil  vmid 10

.param vout0={vdd/2}
.include nodeset_open.inc

.option method=gear reltol=1e-4
.control
save i(lcoil) v(out)
tran 10n 60u 38u 10n
wrdata thd_wave.txt i(lcoil) v(out)
.endc
.end

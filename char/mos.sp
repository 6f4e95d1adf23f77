* woosize characterisation: @DEVICE@, mos_@CORNER@, @TEMP_C@ C, L = @L_UM@ um, @FINGERS@ fingers of @FINGER_W_UM@ um
.lib cornerMOSlv.lib mos_@CORNER@
.temp @TEMP_C@

* bias sources
* Each source is turned so that its swept value is the magnitude of V_GS,
* V_DS or V_SB, for the pmos as for the nmos; the source sits at 0.
Vg @GATE_NODES@ 0
Vd @DRAIN_NODES@ 0
Vb @BULK_NODES@ 0
XM1 d g 0 b @DEVICE@ w=@W_UM@u l=@L_UM@u ng=@FINGERS@
* twice the fingers: the difference gives the capacitance per um, the rest
* is a part of each device that does not grow with width (gate overlap ends)
XM2 d g 0 b @DEVICE@ w=@W2_UM@u l=@L_UM@u ng=@FINGERS2@
* an odd finger count: the kit then gives the drain as much diffusion as the
* source, which adds a fixed part to cdd
XM3 d g 0 b @DEVICE@ w=@W3_UM@u l=@L_UM@u ng=@FINGERS3@

.control
* ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says
set num_threads=1
set wr_singlescale
set appendwrite
save @SAVE@

* gm/ID table
foreach vsb @VSB_LIST@
  alter vb dc = $vsb
  foreach vds @VDS_LIST@
    alter vd dc = $vds
    dc vg @VGS_START@ @VGS_STOP@ @VGS_STEP@
    wrdata mos.dat @MOS_VECTORS@
    destroy all
  end
end

* triode table
alter vd dc = @TRIODE_VDS@
foreach vsb @TRIODE_VSB_LIST@
  alter vb dc = $vsb
  dc vg @VGS_START@ @VGS_STOP@ @VGS_STEP@
  wrdata triode.dat @TRIODE_VECTORS@
  destroy all
end
.endc
.end

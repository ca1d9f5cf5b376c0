* ==============================================================================
* ref_decap.sp
* On-chip decoupling of both references
* ==============================================================================

.subckt ref_decap vrefp vrefn vss

* The lossy branch damps the 2 nH bond wire against the direct bank
* (Z0 near 6 ohm), so a DAC charge step does not ring into later strobes.

* vrefp: 16 x 2.4 pF direct, 8 x 2.4 pF behind 4.6 ohm
xc_vrefp_0 vrefp vss cap_cmim w=40u l=40u
xc_vrefp_1 vrefp vss cap_cmim w=40u l=40u
xc_vrefp_2 vrefp vss cap_cmim w=40u l=40u
xc_vrefp_3 vrefp vss cap_cmim w=40u l=40u
xc_vrefp_4 vrefp vss cap_cmim w=40u l=40u
xc_vrefp_5 vrefp vss cap_cmim w=40u l=40u
xc_vrefp_6 vrefp vss cap_cmim w=40u l=40u
xc_vrefp_7 vrefp vss cap_cmim w=40u l=40u
xc_vrefp_8 vrefp vss cap_cmim w=40u l=40u
xc_vrefp_9 vrefp vss cap_cmim w=40u l=40u
xc_vrefp_10 vrefp vss cap_cmim w=40u l=40u
xc_vrefp_11 vrefp vss cap_cmim w=40u l=40u
xc_vrefp_12 vrefp vss cap_cmim w=40u l=40u
xc_vrefp_13 vrefp vss cap_cmim w=40u l=40u
xc_vrefp_14 vrefp vss cap_cmim w=40u l=40u
xc_vrefp_15 vrefp vss cap_cmim w=40u l=40u
xr_vrefp_damp vrefp vrefp_damp vss rsil w=10u l=5u
xcd_vrefp_0 vrefp_damp vss cap_cmim w=40u l=40u
xcd_vrefp_1 vrefp_damp vss cap_cmim w=40u l=40u
xcd_vrefp_2 vrefp_damp vss cap_cmim w=40u l=40u
xcd_vrefp_3 vrefp_damp vss cap_cmim w=40u l=40u
xcd_vrefp_4 vrefp_damp vss cap_cmim w=40u l=40u
xcd_vrefp_5 vrefp_damp vss cap_cmim w=40u l=40u
xcd_vrefp_6 vrefp_damp vss cap_cmim w=40u l=40u
xcd_vrefp_7 vrefp_damp vss cap_cmim w=40u l=40u

* vrefn: 16 x 2.4 pF direct, 8 x 2.4 pF behind 4.6 ohm
xc_vrefn_0 vrefn vss cap_cmim w=40u l=40u
xc_vrefn_1 vrefn vss cap_cmim w=40u l=40u
xc_vrefn_2 vrefn vss cap_cmim w=40u l=40u
xc_vrefn_3 vrefn vss cap_cmim w=40u l=40u
xc_vrefn_4 vrefn vss cap_cmim w=40u l=40u
xc_vrefn_5 vrefn vss cap_cmim w=40u l=40u
xc_vrefn_6 vrefn vss cap_cmim w=40u l=40u
xc_vrefn_7 vrefn vss cap_cmim w=40u l=40u
xc_vrefn_8 vrefn vss cap_cmim w=40u l=40u
xc_vrefn_9 vrefn vss cap_cmim w=40u l=40u
xc_vrefn_10 vrefn vss cap_cmim w=40u l=40u
xc_vrefn_11 vrefn vss cap_cmim w=40u l=40u
xc_vrefn_12 vrefn vss cap_cmim w=40u l=40u
xc_vrefn_13 vrefn vss cap_cmim w=40u l=40u
xc_vrefn_14 vrefn vss cap_cmim w=40u l=40u
xc_vrefn_15 vrefn vss cap_cmim w=40u l=40u
xr_vrefn_damp vrefn vrefn_damp vss rsil w=10u l=5u
xcd_vrefn_0 vrefn_damp vss cap_cmim w=40u l=40u
xcd_vrefn_1 vrefn_damp vss cap_cmim w=40u l=40u
xcd_vrefn_2 vrefn_damp vss cap_cmim w=40u l=40u
xcd_vrefn_3 vrefn_damp vss cap_cmim w=40u l=40u
xcd_vrefn_4 vrefn_damp vss cap_cmim w=40u l=40u
xcd_vrefn_5 vrefn_damp vss cap_cmim w=40u l=40u
xcd_vrefn_6 vrefn_damp vss cap_cmim w=40u l=40u
xcd_vrefn_7 vrefn_damp vss cap_cmim w=40u l=40u

.ends ref_decap

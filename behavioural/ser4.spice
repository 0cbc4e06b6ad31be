* ============================================================================
* ser4.spice               behavioural stand-in, 4:1 serialiser
* ============================================================================
.subckt ser4 D0 D1 D2 D3 CK0 CK90 CK180 CK270 DCUR DNXT VDD VSS
.model ser4_sw sw(vt=0.5 vh=0.05 ron=100 roff=1e12)
BTRK trk VSS V = (v(CK0,VSS) > 0.6) * (v(CK270,VSS) > 0.6)
S0 D0 r0 trk VSS ser4_sw
CH0 r0 VSS 50f
S1 D1 r1 trk VSS ser4_sw
CH1 r1 VSS 50f
S2 D2 r2 trk VSS ser4_sw
CH2 r2 VSS 50f
S3 D3 r3 trk VSS ser4_sw
CH3 r3 VSS 50f
BCUR cur VSS V = v(VDD,VSS) * ( (v(CK0)>0.6)*(v(CK90)<0.6)*(v(r0)>0.6) + (v(CK90)>0.6)*(v(CK180)<0.6)*(v(r1)>0.6) + (v(CK180)>0.6)*(v(CK270)<0.6)*(v(r2)>0.6) + (v(CK270)>0.6)*(v(CK0)<0.6)*(v(r3)>0.6) )
BNXT nxt VSS V = v(VDD,VSS) * ( (v(CK0)>0.6)*(v(CK90)<0.6)*(v(r1)>0.6) + (v(CK90)>0.6)*(v(CK180)<0.6)*(v(r2)>0.6) + (v(CK180)>0.6)*(v(CK270)<0.6)*(v(r3)>0.6) + (v(CK270)>0.6)*(v(CK0)<0.6)*(v(D0)>0.6) )
RCUR cur DCUR 1k
CCUR DCUR VSS 15f
RNXT nxt DNXT 1k
CNXT DNXT VSS 15f
.ends ser4

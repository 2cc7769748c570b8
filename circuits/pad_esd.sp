* pad_esd: pad metal with gate-off MOS clamps to vss and vddq
.subckt pad_esd pad vddq vss
Cmetal pad vss {118.8f*cap_scale}
Nclamp_low pad vss vss vss nmos_rvt l=20n nfin=40 $ gate-off clamp to vss, 40 fins carry the ESD current
Nclamp_high vddq vss pad vss nmos_rvt l=20n nfin=40 $ gate-off clamp from pad to vddq, same size
Cpad pad vss {0.15f*wire_scale*cap_scale}
.ends

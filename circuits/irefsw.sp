* irefsw: the DACs' power-down: dac_en low shorts each DAC's reference input (iref pins) to vss, so every mirror
* gate, the OTA bias and with them the tap currents go to zero; the external 50 uA references flow on into vss.
.subckt irefsw iref_pre iref_main iref_post1 iref_post2 dac_en vdd vss
Nen_n dac_en_n dac_en vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
Nen_p dac_en_n dac_en vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={1*5.4e-8} pdej={1*5.4e-8}
* shunts, 16 fins: ~0.33 kohm in triode leaves a reference 50 uA at 16.5 mV (tt), far below the mirrors' threshold; their
* junctions add ~1% to each bias line's capacitance (Cbias 200 fF and the mirror gates)
Nsh_pre iref_pre dac_en_n vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nsh_main iref_main dac_en_n vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nsh_post1 iref_post1 dac_en_n vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Nsh_post2 iref_post2 dac_en_n vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={16*5.4e-8} pdej={16*5.4e-8}
Cw_dac_en dac_en vss {0.15f*cscale}
Cw_dac_en_n dac_en_n vss {0.15f*cscale}
.ends irefsw

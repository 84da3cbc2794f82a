* estimated wire loads of tripsense_core, for its schematic view only
* made by layout/wire_loads.py from the extracted drawn core; each net's whole wiring
* capacitance, coupling included, is put to vss
cwire_bias_en bias_en vss 30.9f
cwire_ref_en ref_en vss 10.3f
cwire_ref_out ref_out vss 20.1f
cwire_sense_en sense_en vss 7.2f
cwire_sense_out sense_out vss 21.6f
cwire_vbn vbn vss 112.2f
cwire_vbp vbp vss 60.0f
cwire_xbias_en_n xbias.en_n vss 16.4f
cwire_xbias_n1_source xbias.n1_source vss 2.8f
cwire_xbias_n2_source xbias.n2_source vss 2.8f
cwire_xbias_p1_drain xbias.p1_drain vss 8.9f
cwire_xbias_p3_drain xbias.p3_drain vss 16.1f
cwire_xref_gate_stack xref.gate_stack vss 0.8f
cwire_xref_n1 xref.n1 vss 22.1f
cwire_xref_n2 xref.n2 vss 27.8f
cwire_xref_n3 xref.n3 vss 18.6f
cwire_xref_n4 xref.n4 vss 17.1f
cwire_xref_n5 xref.n5 vss 24.6f
cwire_xref_n6 xref.n6 vss 19.7f
cwire_xref_pulldown_1 xref.pulldown_1 vss 3.6f
cwire_xref_pulldown_2 xref.pulldown_2 vss 3.5f
cwire_xref_pulldown_3 xref.pulldown_3 vss 3.5f
cwire_xref_pulldown_4 xref.pulldown_4 vss 3.5f
cwire_xref_pulldown_5 xref.pulldown_5 vss 3.5f
cwire_xref_pulldown_6 xref.pulldown_6 vss 3.5f
cwire_xref_pulldown_7 xref.pulldown_7 vss 3.5f
cwire_xref_pullup_1 xref.pullup_1 vss 2.5f
cwire_xref_pullup_2 xref.pullup_2 vss 1.7f
cwire_xref_pullup_3 xref.pullup_3 vss 1.7f
cwire_xref_pullup_4 xref.pullup_4 vss 1.7f
cwire_xref_pullup_5 xref.pullup_5 vss 1.7f
cwire_xref_pullup_6 xref.pullup_6 vss 1.7f
cwire_xref_pullup_7 xref.pullup_7 vss 1.7f
cwire_xsense_n1 xsense.n1 vss 23.9f
cwire_xsense_n2 xsense.n2 vss 20.5f
cwire_xsense_n3 xsense.n3 vss 18.4f
cwire_xsense_n4 xsense.n4 vss 15.0f
cwire_xsense_n5 xsense.n5 vss 20.4f
cwire_xsense_n6 xsense.n6 vss 22.1f
cwire_xsense_nand_stack xsense.nand_stack vss 0.8f

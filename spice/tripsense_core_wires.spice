* estimated wire loads of tripsense_core, for its schematic view only
* make puts these lines inside the core's subcircuit; the drawn core carries its own extracted wiring
cwire_vbp vbp vss 15f
cwire_vbn vbn vss 15f
* stage nodes are reached by their names inside the ring cells
cwire_sense_1 xsense.n1 vss 2f
cwire_sense_2 xsense.n2 vss 2f
cwire_sense_3 xsense.n3 vss 2f
cwire_sense_4 xsense.n4 vss 2f
cwire_sense_5 xsense.n5 vss 2f
cwire_sense_6 xsense.n6 vss 2f
cwire_ref_1 xref.n1 vss 2f
cwire_ref_2 xref.n2 vss 2f
cwire_ref_3 xref.n3 vss 2f
cwire_ref_4 xref.n4 vss 2f
cwire_ref_5 xref.n5 vss 2f
cwire_ref_6 xref.n6 vss 2f
cwire_sense_out sense_out vss 4f
cwire_ref_out ref_out vss 4f
cwire_sense_en sense_en vss 8f
cwire_ref_en ref_en vss 8f
cwire_bias_en bias_en vss 6f

# The pump enable floated in the settling run

The snapshot's settling run turns the pump on 1 ns after the first reference edge, so that the detector state
left by the start from rest never reaches the filter. The first version of the deck wrote that late cp_en as a
PWL source but dropped its series resistor, so the core's cp_en pin was left unconnected and the pump ran
with a floating enable. The divided edge sat 132 ps from the reference when the snapshot was taken. The late
enable now goes through the same 1 kohm source impedance as every other logic input.

# Sense latch flipped during writes

An SR latch fed straight from the sense nodes changed Q in a write cycle. The write driver pulls DL to 0 V while SAE is low, and the node behind the PMOS isolation device follows down to about the PMOS threshold, which the NAND inputs take as a valid low.

The set inputs of the SR latch are now gated by SAE through NMOS stacks and by SAEB through PMOS stacks, so Q can change only while SAE is high.

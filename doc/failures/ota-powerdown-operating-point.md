# Operating point with EN low fails at cold

## Symptom
With the resized OTA (output units of 7.5/16 um, then of 2/4 um with nulling units of 2/4 um), the offset bench at cold stopped before its first step with 'Transient op failed, timestep too small'. The same benches ran at tt, slow and fast.

## Cause
With EN low every bias line sits at its off rail, so the tail, the pair, the folding nodes, the cascode nodes, the diode, stage1, comp and OUT have no DC path other than device leakage and the 500 Gohm shunt. Whether Newton, gmin stepping and source stepping reach that state depends on the sizes and even on the order of the devices in the netlist. A scratch copy of the offset deck at cold, with the device lines of ia_ota shuffled, converged in 4 of 4 orders for the landed OTA, 0 of 6 for output units of 8/16 um and 2 of 4 for the chosen sizes. Keepers from VCN to the folding nodes and from VCP to the diode and stage1 did not make it robust.

## Fix
Output units of 2/4 um and nulling units of 1.5/4 um converge in the netlist order of the cell at every corner. This is a workaround, not a cure. A defined power-down state needs an enable inside ia_ota that ties stage1 to VDD and OUT to a fixed level, which changes the port list of the cell.

## Fix on the drawn core
With the extracted core in the benches, the operating point with EN low failed at cold again, and so did the held operating point of the loop and bandwidth benches. ia_ota now has an EN pin and a defined power-down state: small switches put the tail and stage1 at VDD and the diode at VSS (so the mirror devices hold their drains at VDD). OUT is held at VREF by the reset switch of the feedback block, which PARK keeps closed while EN is low. A first version also pulled OUT to VSS, which fought that switch while EN was low, and the step of OUT when the logic's outputs first reached the circuit kicked the comp node through Cc to 1.79 V at fast (safe-operating-area review run). A 20 us scratch copy of the offset bench then reached its operating point at tt, slow, fast and cold, and the loop bench ran at all four corners.

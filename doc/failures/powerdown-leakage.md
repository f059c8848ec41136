# Gate stress and leakage with EN low

## Symptom
With EN low the tail was pulled to VDD while vg followed VCF to VSS, the mirror gates (diode) were pulled to VSS with their sources at VDD, and VPR was pulled to VDD with the chains' channels at VSS. The powerdown bench read 1118.5 nA at fast with 70 C (run `build/stage-before-powerdown`, old cells on the schematic with the old drawn core).

## Cause
Each of these gates had the whole supply across its oxide, and each 30/3 um pair unit alone leaked 25 to 36 nA at 1.32 V.

## Fix
With EN low the tail is pulled to VSS (NMOS switch), the diode line to VDD (PMOS switch), and VPR to VSS. VCI, VCF and vg are at VSS as before. Every device larger than a minimum switch in the OTA, the bias and the feedback block then has less than 0.3 V from gate to source and drain (a scratch copy of the powerdown deck at fast with 70 C, `build/scratch/pd/run4.sp`). The largest are the nulling units at 0.30 V. Two bias copies that held VDD across one off device, the VCI copy and the IREP sink, were stacked with an enable switch each, which saved about 38 nA at fast with 70 C.

## Remaining miss
The supply current with EN low reads 3.1 nA at tt, 3.4 at slow, 8.5 at fast and -0.3 at cold, and 83.4 nA at fast with 70 C (limit 50), on the extracted core (runs `build/stage-powerdown-*`). At cold the leakage is below the charge that slow nodes still move in the averaging window, and in a scratch copy run to 2.27 ms (`build/scratch/pdc`) the windows from 0.27, 0.77 and 1.27 ms read -0.28, 0.03 and 0.12 nA, so the rows take a floor of -1 nA. A scratch copy with each block on its own supply source gave, at fast with 70 C, 30.1 nA in the clock cell, 8.4 in the input network, 7.9 in the gates of the feedback block, 7.1 in the bias block and 30.1 in the OTA. In the OTA, 22 nA flows from the diode and stage1 lines at VDD through the NMOS cascodes, which have VCN at VSS and the full supply across them, into the folding nodes and out through the pair and the sinks. The digital gates of the clock, input and feedback blocks alone take 46 nA.

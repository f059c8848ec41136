# Phase lines and OUT coupled into one half of the core

## Symptom
The extracted netlist of ia_ota (`signoff extract signoff/intcia.toml ia_ota`, layout of commit c317bea) gave PI 6.24 fF to fold_p against 0.56 fF to fold_n, pib_n 2.09 fF to fold_p against 0.03 fF to fold_n, pi_n 12.2 fF to the mirror gate line (diode), and OUT 2.45 fF to VGN against 0.057 fF to VGP. A chopper phase that couples into one folding node only injects a charge at every edge that the demodulating chopper turns into offset, and OUT coupled into one input is a feedback path outside Cfb.

## Cause
The layout script placed the Metal2 tracks of each routing channel in the order in which the nets first appear in the rows above and below it, so a phase line could lie beside one folding node for the whole width of a row. The bus columns followed the port list, which put OUT next to VGN. The local phase inverters sat at the start of the row of the demodulating chopper, right beside the fold_p devices.

## Fix
Each channel now holds the nets of the signal path first, then supply and bias tracks, then the lines that swing (the phases, EN and OUT). A VSS shield track is added where a channel has no quiet track of its own, and every quiet track is stretched over the whole channel, since each track otherwise starts at its own bus column. The bus columns are ordered so that VGP and VGN each lie between quiet columns, with the phase lines and OUT farthest out. The phase inverters moved to the row of the output sinks. With the same extraction every pair now agrees within 7 % (PI 0.065 and 0.060 fF, PIB 0.071 and 0.067 fF, pi_n and pib_n 0.028 fF each, OUT 0.096 fF to VGP and 0.095 fF to VGN). The phase lines still reach the mirror gate line unequally (pi_n 0.17 fF and pib_n 0.97 fF to diode, against 12.2 fF before), which the row does not judge. The `coupling` row of `signoff/ia_ota.toml` prints these figures from the extracted netlist of every sign-off run.

## Bus columns beside the folding nodes
After the first stage was resized and its power-down switches moved, PI and PIB read 0.048 fF to fold_p against 0.064 fF to fold_n (24 %). Swapping the two columns swapped the figures, and moving the chopper devices or reordering the channel tracks changed nothing, so the difference came from the crossings of the phase tracks with the fold_p and fold_n columns. The column beside one of them (tail) reached the heights of the phase tracks and the column beside the other did not, and a crossing couples less into a column that has a neighbour there. The columns on both sides of the pair are now VSS and tail, drawn over the whole height of the bus, and every pair agrees within 1.3 % (PI 0.0475 fF to each, OUT 0.096 and 0.095 fF to VGP and VGN).


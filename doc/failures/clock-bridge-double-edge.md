# Logic counted two clock edges per CLKB edge

## Symptom
In the whole circuit, SETTLE, PARK and SHORT fell together 1.52 ms after t = 0, six clock periods after EN, while the logic alone in Icarus released SETTLE at 2.27 ms and PARK and SHORT one period later.

## Cause
The `adc_bridge` between CLKB and the logic had its thresholds at 0.4 and 0.6 of VDD. Between them it passes an unknown value, and Icarus takes both 0 to x and x to 1 as rising edges. Each CLKB edge therefore advanced the release counter twice, and SETTLE and PARK no longer fell one period apart.

## Fix
Both thresholds of the input bridge sit at VDD/2, so every CLKB edge is exactly one clock edge. The logic's own bench must drive it with clean levels, as Icarus takes any x on the clock as an edge.

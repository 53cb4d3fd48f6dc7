# Squarer edge measurement failed on one seed

## Symptom

With the rebuilt squarer, sample 15 of the squarer_offset bench at tt stopped with "no clock edge after zero crossing 4" at 0.1 V of input, and the 20-seed row read as not measured.

## Cause

The measurement took each clock edge as the first one after its input zero crossing. That seed's offset is large against the slope of a 0.1 V input (38 mV/ns at 61 MHz), so clk fell about 0.1 ns before the input crossed zero, and the next falling edge, a period later, was past the end of the run.

## Fix

`benches/lib/squarer_edges.sp` looks for each clock edge from a quarter period before its crossing, so an edge ahead of its crossing reads as a negative delay. A test case has its falling edge 0.5 ns ahead. The 60 seeds at tt, ss_cold and ss_hot then read −28.8 to +59.6 mV of offset, against the row's 90 mV.

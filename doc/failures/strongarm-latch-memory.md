# StrongARM: latch repeated its last decision

## What failed

With a NAND set-reset latch driven straight from the StrongARM outputs, the latch returned the same decision for inputs of +1 mV and -1 mV at tt.

## Cause

The NAND gate whose output was low had its NMOS channel formed under the StrongARM output node, so that node carried about 2 fF more than the other one. The more heavily loaded side fell more slowly, which favoured the decision already stored.

## Fix

Two equal inverters now buffer the StrongARM outputs and drive a NOR set-reset latch. Both inverters sit in the same state during precharge, so the load on the StrongARM outputs no longer depends on the last decision. The qb gate has a grounded third input to match the q gate, which carries pd. The latch then decided 1 mV in 0.6 ns at tt and 1.5 ns at ss_cold.

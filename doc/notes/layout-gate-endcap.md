# Gate end cap at the contact pad

The first DRC of the drawn periphery reported Gat.c (GatPoly extension over Activ, 0.18 um) at twelve
fingers of the PMOS row.

## Cause

The 0.3 um poly pad under each gate contact started 0.13 um beyond the Activ edge, so the gate
narrowed to its length for only 0.13 um before widening, and the kit's deck measures the end cap on
that narrow stretch.

## Fix

The pad starts 0.18 um beyond the Activ edge and the gate contact moved out by 0.05 um. DRC was clean
on the next run.

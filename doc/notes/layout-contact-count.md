# Open source and drain on 0.3 um fingers

The first LVS of the drawn column found four sense-amplifier reset devices (XRP, XRN, XRDP, XRDN,
0.3 um wide) with their sources and drains on no net, and VSS short of four connections.

## Cause

The number of contacts in a source or drain column was taken as `(w - 0.14 + 0.18) // 0.34`. For
w = 0.3 um the floating-point quotient is just under 1, so the floor gave no contact at all, and the
Metal1 strips sat on bare Activ.

## Fix

The count is rounded as `int((w + 0.04) / 0.34 + 1e-9)` in the finger and in the gain cell, and LVS
matched on the next run.

# Search read the wrong side of the trip point

The first adaptive margin search walked away from the trip point for both stored values, and a
file named `half` appeared in the run folder.

## Cause

In an ngspice control block, `let bit = q_read > half` is the command `let bit = q_read` with its
output sent to a file called `half`. Every read was then judged wrong, and the search turned back
each time. `<` in a `let` or `if` line is read the same way, as an input redirection.

## Fix

The control blocks of the column benches compare with `gt`, `lt`, `ge`, `le`, `eq` and `ne` only.

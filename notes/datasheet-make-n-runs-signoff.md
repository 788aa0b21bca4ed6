# datasheet: `make -n datasheet` ran signoff

What failed: the first doc/datasheet.mk made the missing runs in one shell
loop that called `$(MAKE) build` and then `signoff run` on each
configuration. make runs a recipe line that holds `$(MAKE)` even under
`-n`, so the dry run `make -n datasheet` ran `signoff run` on
signoff/ensmill.toml and signoff/ensmill_core.toml for real (both stopped
at once: no GDS and no range SPICE in the worktree; the two empty runs under
build/signoff were deleted).

Cause: `$(MAKE)` and the signoff commands on one recipe line.

Fix: each build/signoff/<name>/report.json is a file target with no
prerequisites (made only when missing), `build` an order-only prerequisite
of it only where a report is missing; no `$(MAKE)` in any recipe. `make -n
datasheet` now prints the commands and runs none.

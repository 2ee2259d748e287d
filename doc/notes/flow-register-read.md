# Flow: register read against generic port budgets

**Seen.** With 2.0 ns input and output budgets on every port, the read path from reg_addr to reg_rdata missed setup
by 0.24 ns at the slow Liberty corner (placement parasitics, ideal clock, OpenSTA on the placed block of the first
`make flow` run). The path is two mux4 levels and three gates, 2.5 ns at slow.

**Cause.** The register read is combinational, so the core launches reg_addr and captures reg_rdata in the same
wclk period. Two generic 2.0 ns budgets left 2.3 ns for the block itself.

**Fix.** The SDC gives the core-facing ports (PPI, register bus, status) 1.5 ns in and out, a flop's
clock-to-output and a short wire on the core's side of the boundary. The analog outputs and the word keep 2.0 ns.
With these budgets the read path met setup with 0.31 ns to spare at the same stage of the second run.

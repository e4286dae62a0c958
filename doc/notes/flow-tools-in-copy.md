# Flow: tools not found in the run folder's copy

The flow is copied into each run folder so that nothing it writes lands in the kit's installation. The first synthesis in the copy stopped at once, because the flow's Makefile looks for Yosys and OpenROAD under `tools/install` beside the flow folder unless it runs in a Nix shell, and the copy has no such folder.

The driver now names `yosys`, `openroad` and `sta` from the path on make's command line (YOSYS_EXE, OPENROAD_EXE and OPENSTA_EXE), and fails with a message when one of them is not installed. The platforms folder is linked into the copy rather than copied, because the flow only reads it.

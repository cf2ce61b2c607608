# Design review findings and where each stands

The project's own table of the design review's findings (R1 to R8, on the architecture plan): the bench
and figure that shows each, and its status. Figures are from the whole sign-off run named below each
table (`make test`, signoff run of signoff/serwell.toml on the schematic netlist; no core is drawn yet),
unless a row names another run.

FIGURES

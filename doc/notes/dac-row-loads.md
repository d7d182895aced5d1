# Loads of the DAC's row

The first full run of the DAC's configuration failed its ratio row with "bias, ammvec_core
has no layout yet; met on the schematic", while LVS, DRC and the figure itself passed.

Cause: the core and the bias were listed as cells of the configuration with no layout, so
that they would be simulated from their schematics. signoff holds every row to extracted
netlists of all listed cells, so a row whose bench uses an unlisted layout cannot pass.

Fix: the configuration lists only the DAC, and the bench includes the bias and core
schematics itself, as the core's own gain bench does with the DACs and the bias.

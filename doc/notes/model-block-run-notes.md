# Model block run lost a printed figure at ss_cold and ff_cold

The first model bench runs at ss_cold and ff_cold stopped with "the block run printed
no noise_output_quiet". At those corners the operating point before that noise run
needed gmin stepping, and ngspice wrote its note about it to stderr while the printed
figure was still being written to stdout. Both streams went into one log, so the note
landed in the middle of the line and the reader could not parse it.

The block run now writes stderr to its own file, and both files are checked for
errors. The tt and ss_hot runs were not affected, and their figures did not change.

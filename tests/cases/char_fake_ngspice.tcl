# Stand-in for ngspice

# Print the canned output named by REGCELLS_FAKE_OUTPUT, whatever the deck
set fh [open $env(REGCELLS_FAKE_OUTPUT)]
puts -nonewline [read $fh]
close $fh

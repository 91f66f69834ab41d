portage-hold case: a deck with a garbled reltol
.option reltol=1e-5x
.end

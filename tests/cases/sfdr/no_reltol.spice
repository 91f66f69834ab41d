portage-hold case: a deck with no reltol
.option abstol=1e-13
.end

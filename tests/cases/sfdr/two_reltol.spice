portage-hold case: a deck with reltol twice
.option reltol=1e-5
.options reltol=1e-4 vntol=1e-7
.end

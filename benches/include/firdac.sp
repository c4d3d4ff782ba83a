* Macro level above the leaves

* The top level's wires come from the assembled macro's extraction (make extract).
.include analog/firdac.spice
.include build/extracted/firdac_wires.spice

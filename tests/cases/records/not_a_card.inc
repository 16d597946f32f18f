* A card of another model
.model slicer_va comparator_model r_x=117

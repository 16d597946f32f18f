* A card of another model
.model slicer_model comparator_model r_x=117

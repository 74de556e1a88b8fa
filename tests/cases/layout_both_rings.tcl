# Own ring kept, inside a larger ptap ring 3 um outside it
paint_ring psubdiff [shapes_box [shapes {psubdiff psubdiffcont}]] 600 60

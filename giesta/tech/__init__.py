"""SG13G2 technology layer: layers, rules, grids and device templates."""

"""IHP SG13G2 3.3 V layout primitives and blocks"""

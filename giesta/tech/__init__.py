"""SG13G2 technology layer"""

"""Writers of the views"""

"""Layout checks"""

"""Simulation runs and their analysis"""

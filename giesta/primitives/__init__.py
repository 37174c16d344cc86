"""Primitives"""

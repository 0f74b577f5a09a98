"""Characterisation of the library's cells"""

"""Characterisation: scoring of the cell, amplifier and tile studies, and the PUF metrics"""

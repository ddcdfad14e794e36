"""Talrin ring VCO tools"""

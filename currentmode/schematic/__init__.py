"""Schematic generators"""

"""Layout generators"""

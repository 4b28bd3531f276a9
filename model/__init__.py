"""Sampled z-domain model of the txclk loop"""

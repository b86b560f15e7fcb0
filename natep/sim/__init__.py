"""Characterisation runs"""

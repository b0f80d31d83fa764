"""Tekquad loop model"""

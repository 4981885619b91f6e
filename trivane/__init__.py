"""Trivane measurement and table tools."""

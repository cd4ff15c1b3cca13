"""Comparator testbenches"""

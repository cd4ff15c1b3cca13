"""Comparator testbenches: stimulus, and the measurements that signoff runs after each deck"""

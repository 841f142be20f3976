"""Measurements that turn savcyc's simulator output into the figures its rows judge."""

"""Mapping, placement and timing of a design on the written libraries."""

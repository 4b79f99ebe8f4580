"""Gurtick post-processing: count-to-time conversion with the two-point correction (convert) and
INL/DNL by code transition levels (linearity)."""

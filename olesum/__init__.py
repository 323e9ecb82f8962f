"""olesum: measurement of the column's conversions."""

"""lufsd product code."""

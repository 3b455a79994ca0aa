"""lufsd: product code of the asynchronous sigma-delta converter macro (measure, trim)."""

# Layout studies

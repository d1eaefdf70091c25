# Block generators

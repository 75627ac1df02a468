rows:
  - id: X1
    limits: [unclosed

qgen:
  sense: ÿlead

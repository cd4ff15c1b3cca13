"""Views written from the layout and the characterised figures"""

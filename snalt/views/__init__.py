"""Views of the blocks"""

"""kilna measurements"""

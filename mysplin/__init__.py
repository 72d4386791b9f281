"""Mysplin measurements"""

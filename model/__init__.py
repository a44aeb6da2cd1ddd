"""Python model of the readout column: conversion gain, noise, mismatch and linearity."""

from model.column import Chain, Node
from model.detector import Detector

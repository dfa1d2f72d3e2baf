from ..characterise import decks

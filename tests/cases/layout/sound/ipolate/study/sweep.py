from ..timing import sta
from ..characterise.decks import fill
